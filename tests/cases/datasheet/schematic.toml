# The same corners on the schematic, for the tests of almond.datasheet.
kind = "models"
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
schematic = ["cells/almond_drive.spice"]

[[spec]]
name = "tl_gp"
figure = "oppoint.tl_gp_mv"
min = -50
max = 50
unit = "mV"
