.subckt lo_buffer IN EN OUT VDD VSS

* NAND OF THE PIN AND EN
* One stage from the pin to the line, so that the timed edge (pin rising, line falling) passes a
* single NMOS pull-down. EN low parks the line high, which holds every XOR output low.
XMN1 OUT IN MID VSS sg13_lv_nmos w=12u l=0.13u ng=3     ; pair acts as 6 um, 113 ohm into 0.16 pF of line
XMN2 MID EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3     ; static, as XMN1; 3.1 mV Vth sigma each
XMP1 OUT IN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=3     ; 205 ohm, the line rise ends the latch pulses
XMP2 OUT EN VDD VDD sg13_lv_pmos w=4u l=0.13u           ; 510 ohm, parks the line high against the pin's kick

* MID
* When EN falls while the pin falls, both gates leave MID floating and pull it under VSS (0.26 V at
* tt), with the line then parked high across XMN1. MID sits at VSS while EN is high, so its
* capacitor loads no timed edge.
XC_MID MID VSS cap_cmim w=7u l=7u                       ; 74 fF at 1.508 fF/um2, passives.csv
.ends lo_buffer
