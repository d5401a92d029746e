.subckt leaf A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends leaf
