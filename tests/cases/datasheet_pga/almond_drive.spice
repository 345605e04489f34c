* almond_drive ports, for the tests of almond.datasheet
.subckt almond_drive vdd vss ibias inp inn out pd
.ends
