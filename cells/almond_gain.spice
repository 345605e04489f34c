* almond_gain: the PGA's ladder, its switches and the mode decoder

.subckt almond_gain vdd vss pd m2 m1 m0 out vbot inn ninn

* Ladder. Sixteen units of about 1 kOhm from the foot up to out, taps t1, t2, t4
* and t8 for gains 16, 8, 4 and 2. A unit is two strings of two 10 x 30 um elements,
* 1,200 um2, for 0.067% sigma with the heads' 6.3%/sqrt(W) counted, so gain 16
* spreads by 0.065% against the 0.1% row.
* R_u sets the delay from out to the gain-2 tap, R C/8 over the whole ladder's
* 16 R_u and 2.2 pF of poly, 4.4 ns or a pole near 36 MHz. 1 kOhm keeps that
* well above the loop's crossover while the ladder draws 49 uA at gain 2, well
* inside pga_power.
* unit 1
XR1A foot r1a vss sky130_fd_pr__res_high_po w=10 l=30
XR1B r1a t1 vss sky130_fd_pr__res_high_po w=10 l=30
XR1C foot r1c vss sky130_fd_pr__res_high_po w=10 l=30
XR1D r1c t1 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 2
XR2A t1 r2a vss sky130_fd_pr__res_high_po w=10 l=30
XR2B r2a t2 vss sky130_fd_pr__res_high_po w=10 l=30
XR2C t1 r2c vss sky130_fd_pr__res_high_po w=10 l=30
XR2D r2c t2 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 3
XR3A t2 r3a vss sky130_fd_pr__res_high_po w=10 l=30
XR3B r3a t3 vss sky130_fd_pr__res_high_po w=10 l=30
XR3C t2 r3c vss sky130_fd_pr__res_high_po w=10 l=30
XR3D r3c t3 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 4
XR4A t3 r4a vss sky130_fd_pr__res_high_po w=10 l=30
XR4B r4a t4 vss sky130_fd_pr__res_high_po w=10 l=30
XR4C t3 r4c vss sky130_fd_pr__res_high_po w=10 l=30
XR4D r4c t4 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 5
XR5A t4 r5a vss sky130_fd_pr__res_high_po w=10 l=30
XR5B r5a t5 vss sky130_fd_pr__res_high_po w=10 l=30
XR5C t4 r5c vss sky130_fd_pr__res_high_po w=10 l=30
XR5D r5c t5 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 6
XR6A t5 r6a vss sky130_fd_pr__res_high_po w=10 l=30
XR6B r6a t6 vss sky130_fd_pr__res_high_po w=10 l=30
XR6C t5 r6c vss sky130_fd_pr__res_high_po w=10 l=30
XR6D r6c t6 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 7
XR7A t6 r7a vss sky130_fd_pr__res_high_po w=10 l=30
XR7B r7a t7 vss sky130_fd_pr__res_high_po w=10 l=30
XR7C t6 r7c vss sky130_fd_pr__res_high_po w=10 l=30
XR7D r7c t7 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 8
XR8A t7 r8a vss sky130_fd_pr__res_high_po w=10 l=30
XR8B r8a t8 vss sky130_fd_pr__res_high_po w=10 l=30
XR8C t7 r8c vss sky130_fd_pr__res_high_po w=10 l=30
XR8D r8c t8 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 9
XR9A t8 r9a vss sky130_fd_pr__res_high_po w=10 l=30
XR9B r9a t9 vss sky130_fd_pr__res_high_po w=10 l=30
XR9C t8 r9c vss sky130_fd_pr__res_high_po w=10 l=30
XR9D r9c t9 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 10
XR10A t9 r10a vss sky130_fd_pr__res_high_po w=10 l=30
XR10B r10a t10 vss sky130_fd_pr__res_high_po w=10 l=30
XR10C t9 r10c vss sky130_fd_pr__res_high_po w=10 l=30
XR10D r10c t10 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 11
XR11A t10 r11a vss sky130_fd_pr__res_high_po w=10 l=30
XR11B r11a t11 vss sky130_fd_pr__res_high_po w=10 l=30
XR11C t10 r11c vss sky130_fd_pr__res_high_po w=10 l=30
XR11D r11c t11 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 12
XR12A t11 r12a vss sky130_fd_pr__res_high_po w=10 l=30
XR12B r12a t12 vss sky130_fd_pr__res_high_po w=10 l=30
XR12C t11 r12c vss sky130_fd_pr__res_high_po w=10 l=30
XR12D r12c t12 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 13
XR13A t12 r13a vss sky130_fd_pr__res_high_po w=10 l=30
XR13B r13a t13 vss sky130_fd_pr__res_high_po w=10 l=30
XR13C t12 r13c vss sky130_fd_pr__res_high_po w=10 l=30
XR13D r13c t13 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 14
XR14A t13 r14a vss sky130_fd_pr__res_high_po w=10 l=30
XR14B r14a t14 vss sky130_fd_pr__res_high_po w=10 l=30
XR14C t13 r14c vss sky130_fd_pr__res_high_po w=10 l=30
XR14D r14c t14 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 15
XR15A t14 r15a vss sky130_fd_pr__res_high_po w=10 l=30
XR15B r15a t15 vss sky130_fd_pr__res_high_po w=10 l=30
XR15C t14 r15c vss sky130_fd_pr__res_high_po w=10 l=30
XR15D r15c t15 vss sky130_fd_pr__res_high_po w=10 l=30
* unit 16
XR16A t15 r16a vss sky130_fd_pr__res_high_po w=10 l=30
XR16B r16a out vss sky130_fd_pr__res_high_po w=10 l=30
XR16C t15 r16c vss sky130_fd_pr__res_high_po w=10 l=30
XR16D r16c out vss sky130_fd_pr__res_high_po w=10 l=30
* dummies, one each end of the row
XRD1 vss vss vss sky130_fd_pr__res_high_po w=10 l=30
XRD2 vss vss vss sky130_fd_pr__res_high_po w=10 l=30

* Current switch at the ladder's foot. Its R_on adds to unit 1, so at gain G it
* costs (G - 1) R_on/(16 R_u), almost R_on/R_u at gain 16: 0.5 Ohm is 0.05%.
* It sits at vbot, at most 0.48 V in the gain benches, where a plain nfet keeps
* its overdrive at ss and 1.62 V. Every other place above the taps sits near
* mid-supply, where nfet_01v8 and pfet_01v8 are both near threshold at ss_cold.
* 7,200 um gives 0.39 Ohm at ss_hot, and L = 0.18 leaks 11 pA/um at ff_hot in
* power-down against 50 at 0.15. Its capacitance hangs on vbot, outside the loop.
XMS foot en vbot vss sky130_fd_pr__nfet_01v8 w=7200 l=0.18 nf=360 ad=1044 as=1049.8 pd=7304.4 ps=7344.98

* Tap switches. They feed a gate and carry no current, and every tap sits near
* inp's level, so one small nfet each.
XMTI ninn gi inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMTO ninn go out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2 ninn g2 t8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT4 ninn g4 t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT8 ninn g8 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT16 ninn g16 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Makes the ladder a compensated divider at gain 2. 1.37 pF across the upper
* 8 R_u, a little more than the lower half's 1.1 pF of poly, 26 x 26 um.
XCF ninn out sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* Decoder, static CMOS. L = 0.5 um throughout, since a 0.15 um pfet leaks about
* 20 nA/um at ff_hot, and pd_current counts every one that is off.
* code inverters
XMNI2 b2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 b2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI1 b1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 b1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI0 b0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI0 b0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one line a code, low when chosen
XMNYO0 yo_0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNYO1 yo_1 b1 yo_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNYO2 yo b2 yo_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYO0 yo b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYO1 yo b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYO2 yo m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY20 y2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY21 y2_1 m1 y2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY22 y2 b2 y2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY20 y2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY21 y2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY22 y2 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY40 y4_0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY41 y4_1 m1 y4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY42 y4 b2 y4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY40 y4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY41 y4 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY42 y4 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY80 y8_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY81 y8_1 b1 y8_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY82 y8 m2 y8_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY80 y8 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY81 y8 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY82 y8 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY160 y16_0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY161 y16_1 b1 y16_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY162 y16 m2 y16_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY160 y16 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY161 y16 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY162 y16 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standalone on 000, 110 and 111
XMNY00 y0_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY01 y0_1 b1 y0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY02 y0 b2 y0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY00 y0 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY01 y0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY02 y0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY60 y6_0 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNY61 y6 m2 y6_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY60 y6 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPY61 y6 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDI0 di_0 y6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDI1 di y0 di_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDI0 di y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDI1 di y6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNYI yi di vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYI yi di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Break before make. A tap's gate rises once its line has been low for the
* delay of two long inverters, a few ns, and falls as soon as the line rises.
* Every code change thus opens the old tap before the new one closes.
XMNDIA yid1 yi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDIA yid1 yi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDIB yid yid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDIB yid yid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGI0 gi yi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNGI1 gi yid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGI0 gi_0 yi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGI1 gi yid gi_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDOA yod1 yo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDOA yod1 yo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDOB yod yod1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDOB yod yod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGO0 go yo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNGO1 go yod vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGO0 go_0 yo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGO1 go yod go_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2A y2d1 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2A y2d1 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2B y2d y2d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2B y2d y2d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG20 g2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG21 g2 y2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG20 g2_0 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG21 g2 y2d g2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND4A y4d1 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4A y4d1 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND4B y4d y4d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4B y4d y4d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG40 g4 y4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG41 g4 y4d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG40 g4_0 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG41 g4 y4d g4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND8A y8d1 y8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD8A y8d1 y8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND8B y8d y8d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD8B y8d y8d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG80 g8 y8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG81 g8 y8d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG80 g8_0 y8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG81 g8 y8d g8_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND16A y16d1 y16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD16A y16d1 y16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND16B y16d y16d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD16B y16d y16d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG160 g16 y16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG161 g16 y16d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG160 g16_0 y16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG161 g16 y16d g16_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current switch on in gains 2 to 16 with pd low
XMNPG0 pga_0 y16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPG1 pga_1 y8 pga_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPG2 pga_2 y4 pga_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPG3 pga y2 pga_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPG0 pga y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPG1 pga y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPG2 pga y8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPG3 pga y16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNNPG npga pga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPNPG npga pga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNEN0 en0 npga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN1 en0 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPEN0 en0_0 npga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPEN1 en0 pd en0_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* buffers for the switch's 15 pF of gate
XMNB1 enb0 en0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 enb0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 en enb0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPB2 en enb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends almond_gain
