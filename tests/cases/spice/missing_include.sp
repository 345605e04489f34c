* spice runner: includes a file that is not there, so ngspice cannot read the deck
.include nowhere.spice
v1 top 0 1
r1 top 0 1k
.control
op
print v(top)
.endc
.end
