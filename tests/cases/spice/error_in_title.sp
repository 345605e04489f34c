* spice runner: gain error of a divider, a title and a figure that hold the word error
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k
.control
op
let gain_error_pct = 100*(2*v(mid) - 1)
print gain_error_pct
.endc
.end
