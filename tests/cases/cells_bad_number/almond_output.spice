* almond_output: common-source push-pull output

.subckt almond_output vdd vss gp gn out

* 130 uA in the NMOS and 185 uA in the PMOS at rest, the difference being
* the load at mid-supply. W/L = 300 leaves gp 0.40 V from vdd when fast and hot, and
* L = 0.7 um raises the PMOS gm times ro from 25 to 38, for 25 dB loaded.
XMPO out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2l0 l=0.7 nf=15 ad=32.48 as=32.48 pd=228.6 ps=228.6
XMNO out gn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

.ends almond_output
