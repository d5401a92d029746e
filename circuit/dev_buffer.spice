.subckt dev_buffer DEV_I DEV_Q TX DI DIB DQP DQPB VDD VSS

* I PATH
* The tone is at 190 kHz, so only the XOR select gates set these sizes; the rest are minimum.
XMP1 DIB DEV_I VDD VDD sg13_lv_pmos w=4u l=0.13u        ; two XOR select pairs and XMP2, 0.16 pF
XMN1 DIB DEV_I VSS VSS sg13_lv_nmos w=2u l=0.13u        ; 2:1 with XMP1, inverter_ratio.csv
XMP2 DI DIB VDD VDD sg13_lv_pmos w=4u l=0.13u           ; two XOR select pairs, 0.15 pF
XMN2 DI DIB VSS VSS sg13_lv_nmos w=2u l=0.13u           ; 2:1 with XMP2, inverter_ratio.csv

* LOCAL COMPLEMENTS
XMP3 QB DEV_Q VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum 2:1 pair, inverter_ratio.csv
XMN3 QB DEV_Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; minimum width
XMP4 TXB TX VDD VDD sg13_lv_pmos w=1u l=0.13u           ; as XMP3
XMN4 TXB TX VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; as XMN3

* XNOR OF DEV_Q AND TX
* DEV_Q passes unchanged when TX is high, which gives f_LO + f with DEV_Q lagging DEV_I.
XMP5 XN QB PU1 VDD sg13_lv_pmos w=1u l=0.13u            ; static gate, minimum size
XMP6 PU1 TXB VDD VDD sg13_lv_pmos w=1u l=0.13u          ; series pair
XMP7 XN DEV_Q PU2 VDD sg13_lv_pmos w=1u l=0.13u         ; static gate, minimum size
XMP8 PU2 TX VDD VDD sg13_lv_pmos w=1u l=0.13u           ; series pair
XMN5 XN DEV_Q PD1 VSS sg13_lv_nmos w=0.5u l=0.13u       ; minimum width
XMN6 PD1 TXB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; series pair
XMN7 XN QB PD2 VSS sg13_lv_nmos w=0.5u l=0.13u          ; minimum width
XMN8 PD2 TX VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; series pair

* Q PATH OUTPUTS
XMP9 DQPB XN VDD VDD sg13_lv_pmos w=4u l=0.13u          ; as XMP1
XMN9 DQPB XN VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as XMN1
XMP10 DQP DQPB VDD VDD sg13_lv_pmos w=4u l=0.13u        ; as XMP2
XMN10 DQP DQPB VSS VSS sg13_lv_nmos w=2u l=0.13u        ; as XMN2
.ends dev_buffer
