.subckt xor_rf P N D DB Y VDD VSS

* P LINE, SELECTED WHEN D IS LOW
* The XOR is two tristate inverters on complementary lines, so the LO edge passes one inverting
* stage whichever way the deviation bit stands. The PMOS carry the timed edge and are 0.26 um
* long, because the kit's length offset moves a 0.13 um PMOS about three times as much.
XMP1 PU1 D VDD VDD sg13_lv_pmos w=18u l=0.26u ng=5      ; static select, sized as its signal device
XMP2 Y P PU1 VDD sg13_lv_pmos w=18u l=0.26u ng=5        ; pair acts as 9 um, 450 ohm into 80 to 100 fF
XMN2 Y P PD1 VSS sg13_lv_nmos w=10u l=0.13u ng=3        ; output fall ends the latch pulse, 136 ohm
XMN1 PD1 DB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3     ; static select, as its signal device

* N LINE, SELECTED WHEN D IS HIGH
XMP3 PU2 DB VDD VDD sg13_lv_pmos w=18u l=0.26u ng=5     ; as XMP1
XMP4 Y N PU2 VDD sg13_lv_pmos w=18u l=0.26u ng=5        ; as XMP2
XMN4 Y N PD2 VSS sg13_lv_nmos w=10u l=0.13u ng=3        ; as XMN2
XMN3 PD2 D VSS VSS sg13_lv_nmos w=10u l=0.13u ng=3      ; as XMN1

* STACK NODES
* PU and PD float in the half that is not selected, and the line edges and the select edge at a
* quadrant change kicked them past the rail (PU2 at 1.47 V at ff_hot) or under VSS. In the
* selected half they sit at the rail, so the capacitors load no timed edge.
XC_PU1 PU1 VSS cap_cmim w=7u l=7u                       ; 74 fF at 1.508 fF/um2, passives.csv
XC_PD1 PD1 VSS cap_cmim w=7u l=7u                       ; as XC_PU1
XC_PU2 PU2 VSS cap_cmim w=7u l=7u                       ; as XC_PU1
XC_PD2 PD2 VSS cap_cmim w=7u l=7u                       ; as XC_PU1
.ends xor_rf
