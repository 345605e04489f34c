# A configuration for the tests of almond.thd_sweep: the five corners, a drawn cell and model_thd.
kind = "models"
kit = "sky130"

[[cell]]
name = "almond_drive"
layout = "almond_drive.gds"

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

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 85

[[spec]]
name = "model_thd"
figure = "model.thd_error_db"
max = 6
unit = "dB"
