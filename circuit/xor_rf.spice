.subckt xor_rf P N D DB Y VDD VSS

* P LINE, SELECTED WHEN D IS LOW
* The XOR is two tristate inverters on complementary lines, so the LO edge passes one inverting
* stage whichever way the deviation bit stands.
XMP1 PU1 D VDD VDD sg13_lv_pmos w=4u l=0.13u        ; static select, sized as its signal device
XMP2 Y P PU1 VDD sg13_lv_pmos w=4u l=0.13u          ; two in series act as 2 um against 1 um N
XMN2 Y P PD1 VSS sg13_lv_nmos w=2u l=0.13u          ; fanout 3 into the latch NANDs
XMN1 PD1 DB VSS VSS sg13_lv_nmos w=2u l=0.13u           ; static select, as its signal device

* N LINE, SELECTED WHEN D IS HIGH
XMP3 PU2 DB VDD VDD sg13_lv_pmos w=4u l=0.13u           ; as XMP1
XMP4 Y N PU2 VDD sg13_lv_pmos w=4u l=0.13u              ; as XMP2
XMN4 Y N PD2 VSS sg13_lv_nmos w=2u l=0.13u              ; as XMN2
XMN3 PD2 D VSS VSS sg13_lv_nmos w=2u l=0.13u            ; as XMN1
.ends xor_rf
