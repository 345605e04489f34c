* spice runner: a value line with a word for its value
v1 top 0 1
r1 top 0 1k
.control
op
echo gain = abc
.endc
.end
