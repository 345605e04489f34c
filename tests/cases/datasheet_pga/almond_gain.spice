* almond_gain for the tests of almond.datasheet: the ladder, its current switch, the
* tap switches and XCF of cells/almond_gain.spice, without the decoder

.subckt almond_gain vdd vss pd m2 m1 m0 out vbot inn ninn
XR1A foot r1a vss sky130_fd_pr__res_high_po w=10 l=30
XR1B r1a t1 vss sky130_fd_pr__res_high_po w=10 l=30
XR1C foot r1c vss sky130_fd_pr__res_high_po w=10 l=30
XR1D r1c t1 vss sky130_fd_pr__res_high_po w=10 l=30
XR2A t1 r2a vss sky130_fd_pr__res_high_po w=10 l=30
XR2B r2a t2 vss sky130_fd_pr__res_high_po w=10 l=30
XR2C t1 r2c vss sky130_fd_pr__res_high_po w=10 l=30
XR2D r2c t2 vss sky130_fd_pr__res_high_po w=10 l=30
XR3A t2 r3a vss sky130_fd_pr__res_high_po w=10 l=30
XR3B r3a t3 vss sky130_fd_pr__res_high_po w=10 l=30
XR3C t2 r3c vss sky130_fd_pr__res_high_po w=10 l=30
XR3D r3c t3 vss sky130_fd_pr__res_high_po w=10 l=30
XR4A t3 r4a vss sky130_fd_pr__res_high_po w=10 l=30
XR4B r4a t4 vss sky130_fd_pr__res_high_po w=10 l=30
XR4C t3 r4c vss sky130_fd_pr__res_high_po w=10 l=30
XR4D r4c t4 vss sky130_fd_pr__res_high_po w=10 l=30
XR5A t4 r5a vss sky130_fd_pr__res_high_po w=10 l=30
XR5B r5a t5 vss sky130_fd_pr__res_high_po w=10 l=30
XR5C t4 r5c vss sky130_fd_pr__res_high_po w=10 l=30
XR5D r5c t5 vss sky130_fd_pr__res_high_po w=10 l=30
XR6A t5 r6a vss sky130_fd_pr__res_high_po w=10 l=30
XR6B r6a t6 vss sky130_fd_pr__res_high_po w=10 l=30
XR6C t5 r6c vss sky130_fd_pr__res_high_po w=10 l=30
XR6D r6c t6 vss sky130_fd_pr__res_high_po w=10 l=30
XR7A t6 r7a vss sky130_fd_pr__res_high_po w=10 l=30
XR7B r7a t7 vss sky130_fd_pr__res_high_po w=10 l=30
XR7C t6 r7c vss sky130_fd_pr__res_high_po w=10 l=30
XR7D r7c t7 vss sky130_fd_pr__res_high_po w=10 l=30
XR8A t7 r8a vss sky130_fd_pr__res_high_po w=10 l=30
XR8B r8a t8 vss sky130_fd_pr__res_high_po w=10 l=30
XR8C t7 r8c vss sky130_fd_pr__res_high_po w=10 l=30
XR8D r8c t8 vss sky130_fd_pr__res_high_po w=10 l=30
XR9A t8 r9a vss sky130_fd_pr__res_high_po w=10 l=30
XR9B r9a t9 vss sky130_fd_pr__res_high_po w=10 l=30
XR9C t8 r9c vss sky130_fd_pr__res_high_po w=10 l=30
XR9D r9c t9 vss sky130_fd_pr__res_high_po w=10 l=30
XR10A t9 r10a vss sky130_fd_pr__res_high_po w=10 l=30
XR10B r10a t10 vss sky130_fd_pr__res_high_po w=10 l=30
XR10C t9 r10c vss sky130_fd_pr__res_high_po w=10 l=30
XR10D r10c t10 vss sky130_fd_pr__res_high_po w=10 l=30
XR11A t10 r11a vss sky130_fd_pr__res_high_po w=10 l=30
XR11B r11a t11 vss sky130_fd_pr__res_high_po w=10 l=30
XR11C t10 r11c vss sky130_fd_pr__res_high_po w=10 l=30
XR11D r11c t11 vss sky130_fd_pr__res_high_po w=10 l=30
XR12A t11 r12a vss sky130_fd_pr__res_high_po w=10 l=30
XR12B r12a t12 vss sky130_fd_pr__res_high_po w=10 l=30
XR12C t11 r12c vss sky130_fd_pr__res_high_po w=10 l=30
XR12D r12c t12 vss sky130_fd_pr__res_high_po w=10 l=30
XR13A t12 r13a vss sky130_fd_pr__res_high_po w=10 l=30
XR13B r13a t13 vss sky130_fd_pr__res_high_po w=10 l=30
XR13C t12 r13c vss sky130_fd_pr__res_high_po w=10 l=30
XR13D r13c t13 vss sky130_fd_pr__res_high_po w=10 l=30
XR14A t13 r14a vss sky130_fd_pr__res_high_po w=10 l=30
XR14B r14a t14 vss sky130_fd_pr__res_high_po w=10 l=30
XR14C t13 r14c vss sky130_fd_pr__res_high_po w=10 l=30
XR14D r14c t14 vss sky130_fd_pr__res_high_po w=10 l=30
XR15A t14 r15a vss sky130_fd_pr__res_high_po w=10 l=30
XR15B r15a t15 vss sky130_fd_pr__res_high_po w=10 l=30
XR15C t14 r15c vss sky130_fd_pr__res_high_po w=10 l=30
XR15D r15c t15 vss sky130_fd_pr__res_high_po w=10 l=30
XR16A t15 r16a vss sky130_fd_pr__res_high_po w=10 l=30
XR16B r16a out vss sky130_fd_pr__res_high_po w=10 l=30
XR16C t15 r16c vss sky130_fd_pr__res_high_po w=10 l=30
XR16D r16c out vss sky130_fd_pr__res_high_po w=10 l=30
XRD1 vss vss vss sky130_fd_pr__res_high_po w=10 l=30
XRD2 vss vss vss sky130_fd_pr__res_high_po w=10 l=30
XMS foot en vbot vss sky130_fd_pr__nfet_01v8 w=7200 l=0.18 nf=360 ad=1044 as=1049.8 pd=7304.4 ps=7344.98
XMTI ninn gi inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMTO ninn go out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2 ninn g2 t8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT4 ninn g4 t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT8 ninn g8 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT16 ninn g16 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XCF ninn out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends almond_gain
