# A two-corner configuration for the tests of almond.corners_report.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = 80
unit = "dB"

[[spec]]
name = "tl_gp"
figure = "oppoint.tl_gp_mv"
min = -50
max = 50
unit = "mV"
