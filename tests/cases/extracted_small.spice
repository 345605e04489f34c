* two wiring capacitors as Magic writes them, for tests/test_layout.py
.subckt small a b vss
Cw0 a vss 1.5e-15
Cw1 a b 2.5f
.ends small
