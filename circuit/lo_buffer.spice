.subckt lo_buffer IN EN OUT VDD VSS

* INPUT INVERTER
* Small, because its threshold sets when each latch edge starts; the same cell serves all four pins.
XMP1 INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u       ; 2:1 for equal edges, inverter_ratio.csv
XMN1 INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u       ; 5 fF on the 50 ohm source

* ENABLE GATE
XMP2 GATED INB VDD VDD sg13_lv_pmos w=2u l=0.13u    ; fanout 2 from the input inverter
XMP3 GATED EN VDD VDD sg13_lv_pmos w=2u l=0.13u         ; static, as XMP2
XMN2 GATED INB MID VSS sg13_lv_nmos w=2u l=0.13u    ; two in series act as 1 um
XMN3 MID EN VSS VSS sg13_lv_nmos w=2u l=0.13u           ; static, as XMN2

* LINE DRIVER
XMP4 OUT GATED VDD VDD sg13_lv_pmos w=4u l=0.13u    ; two XOR inputs and 10 fF of line, fanout 5
XMN4 OUT GATED VSS VSS sg13_lv_nmos w=2u l=0.13u        ; 2:1 with XMP4, inverter_ratio.csv
.ends lo_buffer
