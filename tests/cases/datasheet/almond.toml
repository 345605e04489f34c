# A two-corner drawn cell for the tests of almond.datasheet.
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
layout = "build/gds/almond_drive.gds"

[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = 80
unit = "dB"

[[spec]]
name = "ugb"
figure = "openloop.ugb_mhz"
min = 8
unit = "MHz"

[[spec]]
name = "pm"
figure = "follower.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -70
unit = "dBc"
at = { vdd = 1.62 }

[[spec]]
name = "model_settle"
figure = "model.settle_error_pct"
max = 15
unit = "%"

[[spec]]
name = "model_thd"
figure = "model.thd_error_db"
max = 6
unit = "dB"
at = { vdd = 1.62 }
