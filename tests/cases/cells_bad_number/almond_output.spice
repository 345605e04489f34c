* almond_output: common-source push-pull output

.subckt almond_output vdd vss gp gn out

* 122 uA in the NMOS and 182 uA in the PMOS at rest, the difference being
* the load at mid-supply. W/L = 300 leaves gp 0.40 V from vdd when fast and hot.
* L = 1 um keeps 80 dB with out 0.2 V below vdd when fast and hot, where the
* PMOS carries 225 uA at the edge of triode.
XMPO out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3l0 l=1 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
XMNO out gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

.ends almond_output
