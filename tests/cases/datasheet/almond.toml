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
name = "pd_current"
figure = "pd.pd_current_ua"
max = 1
unit = "uA"
about = "current into vdd with pd high, 1 us and 10 us after pd rises and 10 us after a supply ramp, reference on and off, the largest"

[[spec]]
name = "pd_leak"
figure = "pd.pd_leak_ua"
max = 1
unit = "uA"
about = "current into out with pd high, out forced to 0.2 V and to vdd - 0.2 V, the larger"

[[spec]]
name = "wake_up"
figure = "wake.wake_up_us"
max = 5
unit = "us"
about = "pd falling to out within 0.5 mV of its final value for good, reference on"

[[spec]]
name = "noref_current"
figure = "wake.noref_current_ua"
max = 600
unit = "uA"
about = "current into vdd with pd low and no reference"

[[spec]]
name = "noref_wake"
figure = "wake.noref_wake_us"
max = 5
unit = "us"
about = "reference arriving with pd low to out within 0.5 mV of its final value for good"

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
