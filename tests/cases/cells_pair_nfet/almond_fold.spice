* almond_fold: PMOS-input folded cascode with a cascoded NMOS mirror load

.subckt almond_fold vdd vss inp inn pbias pcasc ncasc gp gn tl ml

* tail, 60 uA at the density of the top sources. No cascode, so 0.2 V is enough at ss_cold.
* W is 5.82 times the pbias diode, not 6, since the diode sits at the top sources'
* 0.18 V while the tail's larger Vds adds 3% through channel-length modulation.
XMTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=3.5 nf=80 ad=114.8 as=117.7 pd=815.2 ps=835.6

* input pair, 306 um2 each for offset, gm/ID near 13 at 30 uA. W/L stays at 100, so gm1
* and the GBW keep their values while the pair's share of the offset falls by a fifth.
* The n-well sits on the common source, so the pair has no body effect.
XM1 fo inp tail tail sky130_fd_pr__nfet_01v8 w=175 l=1.75 nf=14 ad=25.38 as=29 pd=179.1 ps=204.6
XM2 fm inn tail tail sky130_fd_pr__nfet_01v8 w=175 l=1.75 nf=14 ad=25.38 as=29 pd=179.1 ps=204.6

* top sources, 72 uA, 3430 um2 for offset. Wide for a low saturation voltage,
* since only 0.15 V to 0.20 V is left across them over the corners. L = 3.5 um
* holds the output resistance at gp, which sets the gain with out near vdd.
XMTO to pbias vdd vdd sky130_fd_pr__pfet_01v8 w=980 l=3.5 nf=70 ad=142.1 as=146.2 pd=1000 ps=1029
XMTM tm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=980 l=3.5 nf=70 ad=142.1 as=146.2 pd=1000 ps=1029

* PMOS cascodes, wide, since they share 0.40 V under gp with the top sources when fast and hot.
* Same L as the top sources, for the same reason.
XMCO gp pcasc to vdd sky130_fd_pr__pfet_01v8 w=1050 l=3.5 nf=70 ad=152.2 as=156.6 pd=1070 ps=1101
XMCM tl pcasc tm vdd sky130_fd_pr__pfet_01v8 w=1050 l=3.5 nf=70 ad=152.2 as=156.6 pd=1070 ps=1101

* NMOS cascodes, L = 2 um for gain. Wider would pull the folding pole toward the GBW.
XMNCO gn ncasc fo vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMNCM ml ncasc fm vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* mirror, 102 uA, 400 um2, moderate inversion to stay saturated at 0.2 V
XMBO fo ml bo vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XMBM fm ml bm vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* mirror degeneration, about 500 Ohm a side, gm R near 0.8. It cuts the mirror's noise
* and offset by 1 + gm R and lowers the mirror pole by as much. More drop raises ml and
* starves the replica XMRP, so tl - gp leaves its 50 mV at sf, 1.62 V, -40 C.
* Four 5.73 um elements a side, wide for the heads' mismatch, drawn interleaved.
XRBO1 bo vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBO2 bo vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBO3 bo vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBO4 bo vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBM1 bm vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBM2 bm vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBM3 bm vss vss sky130_fd_pr__res_high_po w=5.73 l=34
XRBM4 bm vss vss sky130_fd_pr__res_high_po w=5.73 l=34

.ends almond_fold
