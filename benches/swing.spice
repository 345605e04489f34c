* almond-drive swing: loaded open-loop gain with the output 0.2 V from either rail

.include standard.spice

vdd vdd 0 {vdd}
vsrc src 0 dc {vin_dc} ac 1

.control
save vdd out inp inn
op
let vcm = v(inp)
let top = v(vdd) - 0.2
set vcm = "$&vcm"
set top = "$&top"

* Each analysis opens a new plot, so values are carried between them as
* variables. The gain of -20/21 is only nominal, since the kit resistors move
* with the corner, so the source is corrected from the output until out sits
* on its target.

* low end
let start = $vcm - (0.2 - $vcm)*21/20
set vin = "$&start"
repeat 4
  alter vsrc dc = $vin
  op
  let next = $vin + (v(out) - 0.2)*21/20
  set vin = "$&next"
end
let level = v(out)
set out_low = "$&level"
ac lin 1 1 1
let gain = db(v(out)/(v(inp) - v(inn)))
set gain_low = "$&gain"

* high end
let start = $vcm - ($top - $vcm)*21/20
set vin = "$&start"
repeat 4
  alter vsrc dc = $vin
  op
  let next = $vin + (v(out) - $top)*21/20
  set vin = "$&next"
end
let level = v(out)
set out_high = "$&level"
ac lin 1 1 1
let gain = db(v(out)/(v(inp) - v(inn)))
set gain_high = "$&gain"

let out_low_v = $out_low
let out_high_v = $out_high
let gain_low_db = $gain_low
let gain_high_db = $gain_high
let gain_swing_db = min(gain_low_db, gain_high_db)
print out_low_v out_high_v gain_low_db gain_high_db gain_swing_db
.endc
.end
