# The drawn core alone, for the tests of almond.datasheet.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[cell]]
name = "almond_drive"
layout = "build/gds/almond_drive.gds"

[[spec]]
name = "pm"
figure = "follower.pm_deg"
min = 55
unit = "deg"
