.subckt pa_driver Y EN NPRE PPRE VDRV VSS

* N CHAIN
* Both chains have one NAND and two inverters, so each output edge passes the same mix of
* NMOS and PMOS transitions and the chains track at the skewed corners.
XMP1 N1 Y VDRV VDRV sg13_lv_pmos w=4u l=0.13u       ; 2:1 for equal edges, inverter_ratio.csv
XMN1 N1 Y VSS VSS sg13_lv_nmos w=2u l=0.13u         ; fanout 4 into the NAND, inverter_delay.csv
XMP2 NPRE N1 VDRV VDRV sg13_lv_pmos w=6u l=0.13u    ; 340 ohm into 45 fF, mos_switch.csv
XMP3 NPRE EN VDRV VDRV sg13_lv_pmos w=6u l=0.13u    ; parks NPRE high, so the N gate low
XMN2 NPRE N1 NS VSS sg13_lv_nmos w=8u l=0.13u       ; two in series act as 4 um, 170 ohm
XMN3 NS EN VSS VSS sg13_lv_nmos w=8u l=0.13u            ; static, as XMN2

* P CHAIN
XMP4 P1 Y VDRV VDRV sg13_lv_pmos w=6u l=0.13u       ; as XMP2
XMP5 P1 EN VDRV VDRV sg13_lv_pmos w=6u l=0.13u      ; parks P1 high, so the P drive high
XMN4 P1 Y PS VSS sg13_lv_nmos w=8u l=0.13u          ; as XMN2
XMN5 PS EN VSS VSS sg13_lv_nmos w=8u l=0.13u            ; static, as XMN4
XMP6 PPRE P1 VDRV VDRV sg13_lv_pmos w=16u l=0.13u ng=2   ; fanout 7 into the last P inverter
XMN6 PPRE P1 VSS VSS sg13_lv_nmos w=8u l=0.13u          ; 2:1 with XMP6, inverter_ratio.csv

* WIRES
Cw_npre NPRE VSS 10f
Cw_ppre PPRE VSS 10f
.ends pa_driver
