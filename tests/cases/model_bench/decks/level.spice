.include leaf.spice

.subckt level IN OUT VDD VSS
Xfirst IN MID VDD VSS leaf
Xsecond MID OUT VDD VSS leaf
.ends level
