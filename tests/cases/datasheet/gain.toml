# The PGA's gain block alone, for the tests of almond.datasheet.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[cell]]
name = "almond_gain"
layout = "build/gds/almond_gain.gds"

[[spec]]
name = "gain_ratio"
figure = "gain_ratio.ratio_error_pct"
max = 0.05
unit = "%"
