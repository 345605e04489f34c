* Typed-in flat netlist as Magic writes one: X0 and X1 are two fingers of one
* device, X2 a resistor.
.subckt almond_drive vdd vss ibias inp inn out pd
X0 fo ml bo vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=2
X1 bo ml fo vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=2
X2 bo vss vss sky130_fd_pr__res_high_po_5p73 l=34
.ends
