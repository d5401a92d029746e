.subckt pa_driver Y EN NPRE PPRE VDRV VSS

* INPUT
* Both chains take Y through this one inverter, so they see a single threshold whatever the
* latch's edges look like.
XMP0 YB Y VDRV VDRV sg13_lv_pmos w=16u l=0.26u ng=4      ; drives as 8 um at 0.13 um, with half the length draw
XMN0 YB Y VSS VSS sg13_lv_nmos w=5.5u l=0.13u           ; P:N 1.5 like every stage of both chains
XMPE ENB EN VDRV VDRV sg13_lv_pmos w=1u l=0.13u          ; static
XMNE ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u            ; holds XMP3's gate low against its coupling

* N CHAIN
* Every stage of both chains has P:N 1.5, and fanout 2 up to the pre-drivers, so the rise and fall
* errors of one stage are undone by the next at every corner. NPRE is low while EN is low.
XMP1 N1 YB VDRV VDRV sg13_lv_pmos w=4.5u l=0.13u         ; fanout 2 into the N chain inverter
XMP2 N1 EN VDRV VDRV sg13_lv_pmos w=2u l=0.13u           ; parks N1 high against leakage and coupling
XMN1 N1 YB NS VSS sg13_lv_nmos w=4.5u l=0.13u            ; with XMN2 acts as 3 um, P:N 1.5
XMN2 NS EN VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2         ; static, twice XMN1 so it adds half its resistance
XMP7 NS EN VDRV VDRV sg13_lv_pmos w=2u l=0.13u           ; holds NS at the rail in idle, as XMP2
XMP5 NPRE N1 VDRV VDRV sg13_lv_pmos w=9u l=0.13u ng=2    ; 15 um into 26 um of N pre-drivers
XMN5 NPRE N1 VSS VSS sg13_lv_nmos w=6u l=0.13u           ; P:N 1.5

* P CHAIN
* The N chain scaled to its load, with the gating NOR in place of the NAND. PPRE is high while EN
* is low. In idle the keepers hold the inner nodes of the NAND and the NOR at the level that their
* parked outputs already give, so neither node floats and no current flows.
XMP3 PS ENB VDRV VDRV sg13_lv_pmos w=27u l=0.13u ng=6    ; static, twice XMP4 so it adds half its resistance
XMP4 P1 YB PS VDRV sg13_lv_pmos w=13.5u l=0.13u ng=3     ; with XMP3 acts as 9 um, P:N 1.5
XMN3 P1 YB VSS VSS sg13_lv_nmos w=6u l=0.13u             ; fanout 2 into the P chain inverter
XMN4 P1 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u            ; parks P1 low against leakage and coupling
XMN7 PS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u            ; holds PS low in idle, as XMN4
XMP6 PPRE P1 VDRV VDRV sg13_lv_pmos w=18u l=0.13u ng=4   ; 30 um into 36 um of P pre-drivers
XMN6 PPRE P1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2     ; P:N 1.5

* WIRES
Cw_npre NPRE VSS 10f
Cw_ppre PPRE VSS 10f
.ends pa_driver
