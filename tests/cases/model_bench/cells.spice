* The cells of a case
.subckt leaf A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
.subckt pa_core NPRE PPRE EN VCASN VCASP VCLAMP RFOUT VBAT VDRV VSS
X1 drain rso VSS rppd l=1u w=10u
X47 RFOUT rso cap_cmim l=57.7u w=57.7u
X75 RFOUT rso cap_cmim l=57.7u
+ w=57.7u
X108 pgate pdrv cap_cmim l=57.7u w=57.7u
Cw27 RFOUT VSS 1.48932e-14
Cw30 RFOUT pgate 1.63035e-15
Cw31 RFOUT rso 5.12377e-14
Cw94 VSS rso 1.3808e-13
.ends
