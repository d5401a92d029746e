.subckt pa_core NPRE PPRE VCASN VCASP VCLAMP RFOUT VBAT VDRV VSS

* LAST DRIVERS
* Each last device has a pre-driver of its own. The turn-off devices switch at once, and the
* turn-on devices switch through a pre-driver device sized for the dead time that the stack needs.
XMN_NGATE NGATE_CAS NGATE_PD VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4  ; 57 ohm with XMC_NGATE in series, mos_switch.csv
XMC_NGATE NGATE VDRV NGATE_CAS VSS sg13_lv_nmos w=24u l=0.13u ng=4   ; keeps XMN_NGATE's gate charge off NGATE
XMP_NGATE NGATE NGATE_PU VDRV VDRV sg13_lv_pmos w=24u l=0.13u ng=4   ; 85 ohm into 120 fF, MN1 on in 10 ps
XMP_PDRV PDRV PDRV_PU VDRV VDRV sg13_lv_pmos w=72u l=0.13u ng=12     ; 28 ohm into 0.4 pF, MP1 off
XMN_PDRV PDRV PDRV_PD VSS VSS sg13_lv_nmos w=36u l=0.13u ng=6        ; 19 ohm into 0.4 pF, MP1 on

* NGATE PRE-DRIVERS
* The pull-up pre-driver is weak on purpose: XMP_NGATE must stay on until XMN_NGATE has started
* to pull NGATE down, or its gate charge lifts MN1's gate above VDRV.
XMP_NGATE_PD NGATE_PD NPRE VDRV VDRV sg13_lv_pmos w=14u l=0.13u     ; MN1 off within 6 ps of MP1 on over the corners, extracted
XMN_NGATE_PD NGATE_PD NPRE VSS VSS sg13_lv_nmos w=5u l=0.13u        ; turns XMN_NGATE off
XMP_NGATE_PU NGATE_PU NPRE VDRV VDRV sg13_lv_pmos w=1.8u l=0.13u    ; 1100 ohm into 36 fF, turns XMP_NGATE off late
XMN_NGATE_PU NGATE_PU NPRE VSS VSS sg13_lv_nmos w=4.5u l=0.13u      ; 156 ohm into 36 fF, sets MN1's turn-on, tuned extracted

* PDRV PRE-DRIVERS
* XMP_PDRV turns off slowly, so that its channel still holds PDRV while the gate charge of both
* last devices arrives. Switched off in one step, it let that charge lift PDRV 70 mV over VDRV.
XMP_PDRV_PU PDRV_PU PPRE VDRV VDRV sg13_lv_pmos w=5u l=0.13u        ; 410 ohm into 108 fF, XMP_PDRV off in 45 ps
XMN_PDRV_PU PDRV_PU PPRE VSS VSS sg13_lv_nmos w=14u l=0.13u ng=3    ; 49 ohm into 108 fF, MP1 off at once
XMP_PDRV_PD PDRV_PD PPRE VDRV VDRV sg13_lv_pmos w=16u l=0.13u       ; 128 ohm into 61 fF, sets MP1's turn-on, tuned extracted
XMN_PDRV_PD PDRV_PD PPRE VSS VSS sg13_lv_nmos w=7u l=0.13u          ; turns XMN_PDRV off at once

* GATE COUPLING
XCC PGATE PDRV cap_cmim w=57.7u l=57.7u                      ; 5.0 pF at 1.508 fF/um2, passives.csv

* GATE BIAS AND RESTORE
* XRUP biases MP1's gate to the cell, and pulls it up with the cell when the rail is off. The clamp
* restores the top of the coupled swing: VCLAMP sits one replica gate voltage under the cell
* (pa_bias), so the clamp conducts back into the cell as soon as the gate rises above it, at every
* corner alike. The top then settles 0.06 to 0.1 V over the cell within a few LO periods of EN, where
* C_C leaves it at the cell, with no divider pulling the mean elsewhere. The clamp also takes the
* 0.6 mA that C_C couples in when the rail rises with the P drive parked high.
XRUP VBAT PGATE VSS rppd w=0.5u l=29u                        ; 58 squares, 15 kohm at 264 ohm/sq
XMCL VBAT VCLAMP PGATE VBAT sg13_lv_pmos w=100u l=0.13u ng=10   ; 33 times the replica

* STACK
* Ron times width at full drive 2047 (P) and 679 (N) ohm um, mos_switch.csv; the P side is
* wider for equal up and down resistance with its gate driven by the coupled swing only.
XMP1 XP PGATE VBAT VBAT sg13_lv_pmos w=210u l=0.13u ng=21     ; 10 ohm at 1.1 V drive
XMP2 DRAIN VCASP XP VBAT sg13_lv_pmos w=200u l=0.13u ng=20    ; 10 ohm at 1.17 V drive
XMN2 DRAIN VCASN XN VSS sg13_lv_nmos w=69u l=0.13u ng=6       ; 10 ohm at 1.17 V drive, wide for the 1.2 V cell at sf
XMN1 XN NGATE VSS VSS sg13_lv_nmos w=64u l=0.13u ng=6         ; 11 ohm at 1.2 V drive

* OUTPUT
XRS DRAIN RSO VSS rppd w=40u l=1u                              ; 8 ohm with its heads
* Four 5 pF units, 20 pF. At 10 pF the sag across C_B with unequal up and down resistance set
* an H2 floor near -33 dBc at sf_hot and fs_cold.
XCB1 RFOUT RSO cap_cmim w=57.7u l=57.7u                        ; 3330 um2 each, passives.csv
XCB2 RFOUT RSO cap_cmim w=57.7u l=57.7u
XCB3 RFOUT RSO cap_cmim w=57.7u l=57.7u
XCB4 RFOUT RSO cap_cmim w=57.7u l=57.7u
.ends pa_core
