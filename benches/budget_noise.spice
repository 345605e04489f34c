* almond-drive budget noise: first-stage devices on their own, each at its operating point in the amplifier
* almond/oppoint.py puts the kit in front and fills in the @FIELDS@. Each device's
* drain current flows in its vd source, which an H source turns into 1 V per A, so
* the output noise of each .noise run is that device's drain current noise.

@DEVICES@

* KLU breaks .noise, so the sparse solver is asked for by name.
.option sparse

.control
op
@PRINTS@
@NOISE@
.endc
.end
