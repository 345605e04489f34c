* almond_drive with its estimated wire loads, for schematic simulation only.
* The same subcircuit without the loads, cells/almond_drive.spice, is the top that
* the layout is compared with, since LVS refuses ideal capacitors.

.subckt almond_drive vdd vss ibias inp inn out pd

xbias vdd vss ibias pbias pcasc ncasc nbias almond_bias
xfold vdd vss inp inn pbias pcasc ncasc gp gn tl ml almond_fold
xclassab vdd vss gp gn tl ml pbias nbias vbpab vbnab fpd almond_classab
xoutput vdd vss gp gn out almond_output
xmiller gp gn out vss almond_miller
xpd vdd vss pd ibias pbias pcasc ncasc nbias gp gn vbpab vbnab fpd almond_pd

* estimated wire loads on metal 2 and 3, at 0.1 fF/um
* gp: 150 um, fold to class-AB pair to output PMOS gate
Cgp gp vss 15f
* gn: 150 um, fold to class-AB pair to output NMOS gate
Cgn gn vss 15f
* tl: 100 um, fold to replica
Ctl tl vss 10f
* ml: 100 um, replica to mirror gates
Cml ml vss 10f
* pbias: 300 um along the fold and into the class-AB block
Cpbias pbias vss 30f
* pcasc: 300 um along the fold
Cpcasc pcasc vss 30f
* ncasc: 300 um along the fold
Cncasc ncasc vss 30f
* nbias: 100 um, bias generator to the class-AB sink
Cnbias nbias vss 10f
* vbpab and vbnab: 50 um each, class-AB block to the clamps
Cvbpab vbpab vss 5f
Cvbnab vbnab vss 5f
* out: 100 um, output devices to the pin and the Miller plates
Cout out vss 10f

.ends almond_drive
