.subckt pa_bias VCASN VCASP VCLAMP VBAT VSS

* DIVIDER
* 5768 squares of rppd at 264 ohm/sq (passives.csv), 1.5 Mohm and 1 uA from 1.5 V. The taps are
* VCLAMP 0.83, VCASN 0.78 and VCASP 0.22 of the cell.
XR1 VBAT VCLAMP VSS rppd w=0.5u l=490u                  ; 980 squares, 0.17 of the chain
XR2 VCLAMP VCASN VSS rppd w=0.5u l=144u                 ; 288 squares
XR3 VCASN VCASP VSS rppd w=0.5u l=1615u                 ; 3230 squares
XR4 VCASP VSS VSS rppd w=0.5u l=635u                    ; 1270 squares, 0.22 of the chain

* DECOUPLING IN THE DIVIDER RATIO
* Each tap has capacitance to VBAT and to VSS in the ratio of its resistors, so the taps follow a
* fast rise of the cell at once and the divider sees no step to recover from.
XC1 VCASN VBAT cap_cmim w=70.6u l=70.6u             ; 7.5 pF
XC2 VCASN VSS cap_cmim w=37.6u l=37.6u              ; 2.1 pF, 0.78 of 9.6 pF to VBAT
XC3 VCASP VBAT cap_cmim w=37.6u l=37.6u                 ; 2.1 pF
XC4 VCASP VSS cap_cmim w=70.6u l=70.6u              ; 0.22 of 9.6 pF to VBAT
XC5 VCLAMP VBAT cap_cmim w=32.7u l=32.7u            ; 1.6 pF
XC6 VCLAMP VSS cap_cmim w=14.6u l=14.6u             ; 0.32 pF, 0.83 to VBAT
.ends pa_bias
