* spice runner: a value line with two decimal points
v1 top 0 1
r1 top 0 1k
.control
op
echo gain = 1.2.3
.endc
.end
