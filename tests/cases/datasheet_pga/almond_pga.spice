* almond_pga for the tests of almond.datasheet: the core and its gain block

.subckt almond_pga vdd vss ibias inp inn out pd m2 m1 m0 vbot
xcore vdd vss ibias inp ninn out pd almond_drive
xgain vdd vss pd m2 m1 m0 out vbot inn ninn almond_gain
.ends almond_pga
