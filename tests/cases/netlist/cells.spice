* inverter
.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2u
+ l=0.13u ng=2
Xpull Y A VSS pulldown w = 1u
XCout Y VSS cap_cmim w=5u l=5u
.ends inverter

* pulldown
.subckt pulldown D G B params: w=1u
XM1 D G MID B sg13_lv_nmos w={w} l={0.13u * 2}
XM2 0 G MID B sg13_lv_nmos w={w} l=0.13u $ drain and source as the extractor may write them
.ends pulldown
