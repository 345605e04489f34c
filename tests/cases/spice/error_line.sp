* spice runner: alters a resistor that the circuit does not have, which ngspice
* reports as an error and still exits with status 0
v1 top 0 1
r1 top 0 1k
.control
alter r9 resistance = 2k
op
print v(top)
.endc
.end
