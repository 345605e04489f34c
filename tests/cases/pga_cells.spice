* almond_drive and almond_gain cut down to what the model bench reads: the Miller
* units in a block under the core, XCF beside a MIM that does not join out and
* ninn, ladder elements of two kinds as the schematic and Magic write them, and
* a dummy.
.subckt almond_miller gp gn out vss
XCP gp out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=2
XCN gn out sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends almond_miller

.subckt almond_drive vdd vss ibias inp inn out pd
xmiller gp gn out vss almond_miller
XCD gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends almond_drive

.subckt almond_gain vdd vss pd m2 m1 m0 out vbot inn ninn
XR1A vbot r1a vss sky130_fd_pr__res_high_po w=10 l=30
XR1B r1a t1 vss sky130_fd_pr__res_high_po w=10 l=30
X7 t1 out vss sky130_fd_pr__res_high_po_5p73 l=34
XRD1 vss vss vss sky130_fd_pr__res_high_po w=10 l=30
XCF ninn out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCX ninn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends almond_gain
