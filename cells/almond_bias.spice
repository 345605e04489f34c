* almond_bias: wide-swing cascode bias generator fed by the 10 uA reference

.subckt almond_bias vdd vss ibias pbias pcasc ncasc nbias

* reference sink and its copies. No cascodes on this side, so there is no zero-current state.
XMN1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMN2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMN3 pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pbias, at the current density and L of the top sources and their cascodes
XMP1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=3.5 nf=10 ad=19.72 as=23.66 pd=138.9 ps=166.7
XMP1C pbias pcasc p1 vdd sky130_fd_pr__pfet_01v8 w=146 l=3.5 nf=10 ad=21.17 as=25.4 pd=148.9 ps=178.7

* pcasc. PA in triode leaves the top sources 0.18 V at tt, 0.15 to 0.20 V over the corners.
XMPA pa pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB pcasc pcasc pa vdd sky130_fd_pr__pfet_01v8 w=146 l=3.5 nf=10 ad=21.17 as=25.4 pd=148.9 ps=178.7

* ncasc. NA in triode sets the mirror's drain voltage.
XMP4 p4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=3.5 nf=10 ad=19.72 as=23.66 pd=138.9 ps=166.7
XMP4C ncasc pcasc p4 vdd sky130_fd_pr__pfet_01v8 w=146 l=3.5 nf=10 ad=21.17 as=25.4 pd=148.9 ps=178.7
XMNB ncasc ncasc na vss sky130_fd_pr__nfet_01v8 w=13.9 l=2 nf=2 ad=2.015 as=4.031 pd=14.48 ps=28.96
XMNA na ncasc ra vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the mirror's degeneration drop at a tenth of its current, so ncasc rises with it
XRNA ra vss vss sky130_fd_pr__res_high_po w=1.41 l=21
* ncasc decoupling, 4.5 pF in inversion. The NMOS cascodes' gates kick ncasc by up to
* 42 mV while the output slews, and the diode alone takes 100 ns to bring it back.
* 600 um2 holds the kick to 9.4 mV at ss_hot and no more, since XMP4 charges it at start-up.
XMCN vss ncasc vss vss sky130_fd_pr__nfet_01v8 w=100 l=6 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* nbias for the class-AB sink, same size as that sink
XMP5 p5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=3.5 nf=10 ad=19.72 as=23.66 pd=138.9 ps=166.7
XMP5C nbias pcasc p5 vdd sky130_fd_pr__pfet_01v8 w=146 l=3.5 nf=10 ad=21.17 as=25.4 pd=148.9 ps=178.7
XMN5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends almond_bias
