.subckt setreset_latch A BB AB B EN Y VDD VSS

* SET NAND
* Two half stacks in opposite order, so that A and BB see the same delay. EN holds both NANDs
* off while the LO lines are parked, when set and reset would otherwise both be true.
XMP1 SB A VDD VDD sg13_lv_pmos w=2u l=0.13u         ; 1 kohm into the 4 um output PMOS, 10 ps
XMP2 SB BB VDD VDD sg13_lv_pmos w=2u l=0.13u            ; as XMP1
XMP3 SB EN VDD VDD sg13_lv_pmos w=1u l=0.13u        ; static
XMN1 SB A SN1 VSS sg13_lv_nmos w=1.5u l=0.13u       ; each half 1.5 um, the pair as 1.5 um
XMN2 SN1 BB SN3 VSS sg13_lv_nmos w=1.5u l=0.13u         ; as XMN1
XMN3 SB BB SN2 VSS sg13_lv_nmos w=1.5u l=0.13u          ; as XMN1
XMN4 SN2 A SN3 VSS sg13_lv_nmos w=1.5u l=0.13u          ; as XMN1
XMN5 SN3 EN VSS VSS sg13_lv_nmos w=3u l=0.13u       ; carries both halves

* RESET NAND
XMP4 RB AB VDD VDD sg13_lv_pmos w=2u l=0.13u            ; as XMP1
XMP5 RB B VDD VDD sg13_lv_pmos w=2u l=0.13u             ; as XMP1
XMP6 RB EN VDD VDD sg13_lv_pmos w=1u l=0.13u            ; static
XMN6 RB AB RN1 VSS sg13_lv_nmos w=1.5u l=0.13u          ; as XMN1
XMN7 RN1 B RN3 VSS sg13_lv_nmos w=1.5u l=0.13u          ; as XMN1
XMN8 RB B RN2 VSS sg13_lv_nmos w=1.5u l=0.13u           ; as XMN1
XMN9 RN2 AB RN3 VSS sg13_lv_nmos w=1.5u l=0.13u         ; as XMN1
XMN10 RN3 EN VSS VSS sg13_lv_nmos w=3u l=0.13u          ; as XMN5

* RESET INVERTER
* Both latch edges start from rising LO pins, so the reset path needs one inversion more than the
* set path. This inverter is small and fast, and the output devices are sized to match the delays.
XMP7 R RB VDD VDD sg13_lv_pmos w=2u l=0.13u         ; fanout 1, about 12 ps, inverter_delay.csv
XMN11 R RB VSS VSS sg13_lv_nmos w=1u l=0.13u            ; fanout 1

* OUTPUT
XMP8 Y SB VDD VDD sg13_lv_pmos w=4u l=0.13u         ; 510 ohm into 40 fF of driver input
XMN12 Y R VSS VSS sg13_lv_nmos w=2.5u l=0.13u       ; 270 ohm, faster to make up the inverter

* KEEPER
XMP9 YK Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; minimum, keeper sense
XMN13 YK Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; minimum width
XMP10 Y YK VDD VDD sg13_lv_pmos w=0.3u l=0.5u       ; long and narrow, loses to either output device
XMN14 Y YK VSS VSS sg13_lv_nmos w=0.3u l=0.5u           ; as XMP10
.ends setreset_latch
