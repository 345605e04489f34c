* almond_classab: Monticelli floating class-AB control with its replica and translinear bias stacks

.subckt almond_classab vdd vss gp gn tl ml pbias nbias vbpab vbnab fpd

* floating pair, 72 uA between them at rest. Each PMOS of the PMOS loop has its
* own n-well on its source, so the loop fits at ss_cold. FP is wide for a low
* source-gate voltage, since the kit's sf corner slows the lvt PMOS by 0.15 V
* and the sink must still keep its room at sf, 1.62 V, -40 C.
XMFP fpd vbpab gp gp sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2
XMFN gp vbnab gn vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.5 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96

* replica in the mirror branch. Its NMOS is nearly off, so its PMOS is twice as wide.
XMRP ml vbpab tl tl sky130_fd_pr__pfet_01v8_lvt w=288 l=0.5 nf=32 ad=41.76 as=44.37 pd=297.3 ps=315.8
XMRN tl vbnab ml vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.5 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96

* PMOS loop, 10 uA. PD1 is the output PMOS over 12, for about 200 uA there with the load.
XMPD1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
* PD2 scales with FP, so the loop keeps its ratio
XMPD2 vbpab vbpab pd1 pd1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* weak-inversion sink keeps 0.23 V at ss_cold and 0.13 V at sf_cold
XMPS vbpab nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* NMOS loop, 10 uA. ND1 is the output NMOS over 11, for about 130 uA there.
XMND1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMND2 vbnab vbnab nd1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS vbnab pbias vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=3.5 nf=10 ad=19.72 as=23.66 pd=138.9 ps=166.7

.ends almond_classab
