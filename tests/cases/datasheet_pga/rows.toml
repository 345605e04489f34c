
# The PGA rows, added to ../datasheet/almond.toml by the tests of almond.datasheet.

[[spec]]
name = "pga_gain_error"
figure = "pga.pga_gain_error_pct"
max = 0.2
unit = "%"
about = "PGA gain from two DC points against G, the largest over gains 2 to 16"

[[spec]]
name = "pga_gain_sigma"
figure = "pga_sigma.gain16_error_pct"
max = 0.1
unit = "%"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "gain 16's error over 30 mismatch samples"

[[spec]]
name = "pga_pm"
figure = "pga_loop.pga_pm_deg"
min = 55
unit = "deg"
about = "PGA loop's phase margin, the least over the modes"

[[spec]]
name = "pga_bw"
figure = "pga_loop.pga_bw_mhz"
min = 0.5
unit = "MHz"
about = "closed-loop -3 dB bandwidth at gain 16"

[[spec]]
name = "pga_settle"
figure = "pga_step.pga_settle_us"
max = 2
unit = "us"
about = "0.5 V output step at gain 16 to within 0.1%"

[[spec]]
name = "pga_mode"
figure = "pga_mode.pga_mode_us"
max = 3
unit = "us"
about = "mode-code change to out within 0.5 mV of its final value"

[[spec]]
name = "pga_power"
figure = "pga.pga_power_mw"
max = 1.1
unit = "mW"
corners = ["tt"]
about = "power at gain 2 with out at mid-supply"

[[spec]]
name = "pga_pd_current"
figure = "pga_pd.pd_current_ua"
max = 1
unit = "uA"
about = "almond_pga's current into vdd with pd high"

[[spec]]
name = "pga_pd_leak"
figure = "pga_pd.pd_leak_ua"
max = 1
unit = "uA"
about = "current into almond_pga's out with pd high"
