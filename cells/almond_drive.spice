* almond_drive: two-stage op-amp, folded cascode with a Monticelli class-AB output

.subckt almond_drive vdd vss ibias inp inn out pd

xbias vdd vss ibias pbias pcasc ncasc nbias almond_bias
xfold vdd vss inp inn pbias pcasc ncasc gp gn tl ml almond_fold
xclassab vdd vss gp gn tl ml pbias nbias vbpab vbnab fpd almond_classab
xoutput vdd vss gp gn out almond_output
xmiller gp gn out vss almond_miller
xpd vdd vss pd ibias pbias pcasc ncasc nbias gp gn vbpab vbnab fpd almond_pd

.ends almond_drive
