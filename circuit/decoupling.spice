.subckt decoupling VBAT VDRV VDD VSS

* Units of 75 x 75 um (8.5 pF), under the 5625 um2 limit of one MIM device.
XC1 VBAT VSS cap_cmim w=75u l=75u
XC2 VBAT VSS cap_cmim w=75u l=75u
XC3 VDRV VSS cap_cmim w=75u l=75u
XC4 VDRV VSS cap_cmim w=75u l=75u
XC5 VDD VSS cap_cmim w=75u l=75u
.ends decoupling
