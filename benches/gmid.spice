* almond-drive gmid: one device type at one corner, one instance per L in parallel,
* source and body grounded, drain held at vds, gate swept by .dc.
* almond/gmid.py fills in the @FIELDS@ and runs the deck. A PMOS gets negative
* voltages, so every figure is read as a magnitude.

.lib @LIB@ @SECTION@
.temp @TEMP@

vd d 0 @VD@
vg g 0 0

@DEVICES@

.control
save @PROBES@
dc vg 0 @VGMAX@ @VGSTEP@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ @PROBES@
.endc
.end
