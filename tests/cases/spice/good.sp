* spice runner: a divider whose midpoint reads back
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k
.control
op
let gain = 4*v(mid)
print v(mid)
print gain
print gain
.endc
.end
