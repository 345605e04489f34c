* almond_classab: Monticelli floating class-AB control with its replica and translinear bias stacks

.subckt almond_classab vdd vss gp gn tl ml pbias nbias

* floating pair, 36 uA each at rest. Each PMOS of the PMOS loop has its own
* n-well on its source, so the loop fits at ss_cold.
XMFP gn vbpab gp gp sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMFN gp vbnab gn vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.5 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96

* replica in the mirror branch. Its NMOS is nearly off, so its PMOS is twice as wide.
XMRP ml vbpab tl tl sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XMRN tl vbnab ml vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.5 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96

* PMOS loop, 10 uA. PD1 is the output PMOS over 12, for about 200 uA there with the load.
XMPD1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XMPD2 vbpab vbpab pd1 pd1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak-inversion sink keeps 0.15 V at ss_cold
XMPS vbpab nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* NMOS loop, 10 uA. ND1 is the output NMOS over 11, for about 130 uA there.
XMND1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMND2 vbnab vbnab nd1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS vbnab pbias vdd vdd sky130_fd_pr__pfet_01v8 w=97.2 l=2.5 nf=10 ad=14.09 as=16.91 pd=100.1 ps=120.1

.ends almond_classab
