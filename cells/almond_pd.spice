* almond_pd: power-down inverter, no-reference hold and the clamps

.subckt almond_pd vdd vss pd ibias pbias pcasc ncasc nbias gp gn vbpab vbnab fpd

* reference sense. The copy is MN1 over 5, against four 8 um pull-ups in series
* that give 0.2 to 0.6 uA over the corners, so hold falls once 1 to 3 uA of
* reference flows. With no reference, hold sits at vdd and the core stays off.
XMRS hold ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU1 hold vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU4 pu3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* run = not (pd or hold), halt = not run. L = 0.5 um keeps their leakage
* at ff_hot under 1 nA, and hold moves slowly anyway.
XMNR1 run pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 run hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 nor1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2 run hold nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH halt run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH halt run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference clamp, on pd alone. It takes the reference into vss below 10 mV.
* Driven by the hold as well, it would swallow the arriving reference for good.
XMCI ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias clamps. pbias and pcasc carry about 100 pF and 55 pF of gate, so their
* pull-ups are wider, for about 60 ns.
XMCPB pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPC pcasc run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCNC ncasc halt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNB nbias halt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gate clamps, a few fF on nodes of about 1 pF. At L = 0.15 um their
* leakage cost 0.3 dB of gain at ff_hot.
XMCGP gp run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCGN gn halt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating pair clamps. Left to its bias diodes with gp at vdd and gn at vss,
* FN conducts from one output gate clamp into the other, 25 uA at tt.
XMCAP vbpab run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCAN vbnab halt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FP's drain switch. FP leaks about 2 uA at ff_hot with gp at vdd and gn at vss,
* so its path opens in power-down. 7 mV at 72 uA, where FP is saturated.
XMSF fpd run gn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up boost. Waking up, XMN2 and XMN3 alone pull pbias and pcasc down from vdd
* against about 100 pF of gate, 4.3 us at ss_cold. Two 20 uA copies of the reference
* help them while a 1/50 copy of the pbias branch carries less than a 1/200 copy of
* the reference. Once it carries more, bx rises and bon turns the copies off, with
* pbias still a little above its level, so XMN2 ends the fall alone.
XMBP bp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.72 l=3.5 nf=1 ad=0.79 as=0.79 pd=6.02 ps=6.02
XMBPC bx pcasc bp vdd sky130_fd_pr__pfet_01v8 w=2.92 l=3.5 nf=1 ad=0.85 as=0.85 pd=6.42 ps=6.42
* 50 nA, the boost's only current at rest
XMBN bx ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off in power-down and in the no-reference hold, where ibias carries nothing
XMBU bx run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBIP bon bx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBIN bon bx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* both pulled, since pbias comes down alone to below its level and waits on pcasc
XMBSB pbias bon bsb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBCB bsb ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBSC pcasc bon bsc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBCC bsc ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends almond_pd
