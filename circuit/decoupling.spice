.subckt decoupling VBAT VDRV VDD VSS

* Units of 75 x 75 um (8.5 pF), under the 5625 um2 limit of one MIM device.
XC1 VBAT VSS cap_cmim w=75u l=75u                       ; 8.5 pF at 1.508 fF/um2, passives.csv
XC2 VBAT VSS cap_cmim w=75u l=75u                       ; 17 pF on the cell in all
XC3 VDRV VSS cap_cmim w=75u l=75u                       ; 17 pF on VDRV, 0.6 pC an edge
XC4 VDRV VSS cap_cmim w=75u l=75u                       ; second VDRV unit
XC5 VDD VSS cap_cmim w=75u l=75u                        ; 8.5 pF on VDD
.ends decoupling
