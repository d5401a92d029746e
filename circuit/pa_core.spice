.subckt pa_core NPRE PPRE EN VCASN VCASP VCLAMP RFOUT VBAT VDRV VSS

* LAST DRIVERS
* Skewed so that each switch turns off before the other turns on (PMOS 2047 and NMOS 679 ohm um,
* mos_switch.csv): the N drive falls fast and rises slowly, the P drive the opposite way.
XMP_NGATE NGATE NPRE VDRV VDRV sg13_lv_pmos w=10u l=0.13u ng=2 ; 205 ohm, slow MN1 turn-on
XMN_NGATE NGATE NPRE VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2      ; 38 ohm into 140 fF, 12 ps
XMP_PDRV PDRV PPRE VDRV VDRV sg13_lv_pmos w=96u l=0.13u ng=8     ; 21 ohm into 0.4 pF, fast MP1 turn-off
XMN_PDRV PDRV PPRE VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2       ; 38 ohm, slow MP1 turn-on

* GATE COUPLING
XCC PGATE PDRV cap_cmim w=57.7u l=57.7u                      ; 5.0 pF at 1.508 fF/um2, passives.csv

* GATE DIVIDER
* Mean gate near 0.62 VBAT, that is VBAT less half the coupled swing.
XRUP VBAT PGATE VSS rppd w=0.5u l=29u                        ; 58 squares, 15 kohm at 264 ohm/sq
XRLOW PGATE DIVC VSS rppd w=0.5u l=48u                       ; 96 squares, 25 kohm
XMCAS DIVC VCASN DIVS VSS sg13_lv_nmos w=2u l=0.13u          ; 40 uA at 340 ohm, negligible drop
XMSW DIVS EN VSS VSS sg13_lv_nmos w=2u l=0.13u          ; as XMCAS

* GATE CLAMP
* Gate at VBAT less 0.25 V, so that it conducts from about VBAT + 0.1 V and takes the 0.6 mA
* that C_C couples in when the rail rises with the P drive parked high.
XMCL VBAT VCLAMP PGATE VBAT sg13_lv_pmos w=100u l=0.13u ng=10   ; 4 uA/um at 0.5 V, mos_gmid.csv

* STACK
* Ron times width at full drive 2047 (P) and 679 (N) ohm um, mos_switch.csv; the P side is
* wider for equal up and down resistance with its gate driven by the coupled swing only.
XMP1 XP PGATE VBAT VBAT sg13_lv_pmos w=210u l=0.13u ng=21     ; 10 ohm at 1.1 V drive
XMP2 DRAIN VCASP XP VBAT sg13_lv_pmos w=200u l=0.13u ng=20    ; 10 ohm at 1.17 V drive
XMN2 DRAIN VCASN XN VSS sg13_lv_nmos w=57u l=0.13u ng=6       ; 12 ohm at 1.17 V drive
XMN1 XN NGATE VSS VSS sg13_lv_nmos w=54u l=0.13u ng=6         ; 13 ohm at 1.2 V drive

* OUTPUT
XRS DRAIN RSO VSS rppd w=40u l=1u                              ; 8 ohm with its heads
XCB1 RFOUT RSO cap_cmim w=57.7u l=57.7u                        ; two 5 pF units, 10 pF
XCB2 RFOUT RSO cap_cmim w=57.7u l=57.7u                 ; second unit, 3330 um2 each
.ends pa_core
