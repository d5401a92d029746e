.subckt setreset_latch A BB AB B Y VDD VSS

* SET NAND
* Two half stacks in opposite order, so that A and BB see the same delay.
XMP1 SB A VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3       ; 205 ohm, ends the set pulse within a quarter period
XMP2 SB BB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3      ; as XMP1
XMN1 SB A SN1 VSS sg13_lv_nmos w=8u l=0.13u ng=2        ; both halves act as 8 um, 85 ohm into 0.35 pF
XMN2 SN1 BB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2      ; as XMN1
XMN3 SB BB SN2 VSS sg13_lv_nmos w=8u l=0.13u ng=2       ; as XMN1
XMN4 SN2 A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2       ; as XMN1

* RESET NAND
XMP4 RB AB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3      ; as XMP1
XMP5 RB B VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3       ; as XMP1
XMN6 RB AB RN1 VSS sg13_lv_nmos w=12u l=0.13u ng=3      ; 57 ohm into 0.15 pF of RB, faster than the set NAND
XMN7 RN1 B VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3      ; as XMN6
XMN8 RB B RN2 VSS sg13_lv_nmos w=12u l=0.13u ng=3       ; as XMN6
XMN9 RN2 AB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3     ; as XMN6

* OUTPUT LATCH
* Cross-coupled NANDs, so that Y and YB are always driven. The reset edge passes YB, one gate
* more than the set edge, because both start from rising LO edges. The set NAND is the weaker one
* and carries the larger gates, so that its fall lasts as long as the reset NAND's fall and the YB
* stage together. XMP8 and the Y stack are 0.26 um long like XMP7, so that the set and reset
* delays agree within 2 ps at every corner (modulator block bench).
XMP8 Y SB VDD VDD sg13_lv_pmos w=72u l=0.26u ng=18      ; set edge, 57 ohm into 0.14 pF of Y with its drains
XMP9 Y YB VDD VDD sg13_lv_pmos w=21u l=0.13u ng=6       ; holds Y high, 97 ohm
XMN12 Y SB YM VSS sg13_lv_nmos w=35u l=0.26u ng=9       ; on top, so that the Y edge does not kick YB
XMN13 YM YB VSS VSS sg13_lv_nmos w=35u l=0.26u ng=9     ; reset edge, pair 57 ohm as XMP8
XMP7 YB RB VDD VDD sg13_lv_pmos w=35u l=0.26u ng=9      ; reset edge, 116 ohm into 0.18 pF of YB
XMP10 YB Y VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=2     ; holds YB high, 320 ohm
XMN11 YB RB XM VSS sg13_lv_nmos w=6.4u l=0.13u ng=2     ; YB fall follows Y, untimed
XMN14 XM Y VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=2     ; as XMN11

* STACK NODES
* Where the lower device of a stack turns off last, its gate and channel charge pull the floating
* node under VSS (0.16 V at ff_hot), with the output high across the upper device. The capacitors
* take that charge. All six are equal, so that the set and reset delays move together. YM is
* charged from Y between the edges, and 7 um there made the reset edge 2.5 ps slower than the set
* edge at tt.
XC_SN1 SN1 VSS cap_cmim w=5u l=5u                       ; 38 fF at 1.508 fF/um2, passives.csv
XC_SN2 SN2 VSS cap_cmim w=5u l=5u                       ; as XC_SN1
XC_RN1 RN1 VSS cap_cmim w=5u l=5u                       ; as XC_SN1
XC_RN2 RN2 VSS cap_cmim w=5u l=5u                       ; as XC_SN1
XC_YM YM VSS cap_cmim w=5u l=5u                         ; as XC_SN1
XC_XM XM VSS cap_cmim w=5u l=5u                         ; as XC_SN1
.ends setreset_latch
