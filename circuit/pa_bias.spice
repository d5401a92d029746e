.subckt pa_bias VCASN VCASP VCLAMP VBAT VSS

* DIVIDER
* 5768 squares of rppd at 264 ohm/sq (passives.csv), 1.52 Mohm and 1.0 uA from 1.5 V. The taps are
* VCASN 0.78 and VCASP 0.22 of the cell.
XR1 VBAT VCASN VSS rppd w=0.5u l=634u                   ; 1268 squares, 0.22 of the chain
XR3 VCASN VCASP VSS rppd w=0.5u l=1615u                 ; 3230 squares
XR4 VCASP VSS VSS rppd w=0.5u l=635u                    ; 1270 squares, 0.22 of the chain

* DECOUPLING IN THE DIVIDER RATIO
* Each tap has capacitance to VBAT and to VSS in the ratio of its resistors, so the taps follow a
* fast rise of the cell at once and the divider sees no step to recover from.
XC1 VCASN VBAT cap_cmim w=70.6u l=70.6u                 ; 7.5 pF
XC2 VCASN VSS cap_cmim w=37.6u l=37.6u                  ; 2.1 pF, 0.78 of 9.6 pF to VBAT
XC3 VCASP VBAT cap_cmim w=37.6u l=37.6u                 ; 2.1 pF
XC4 VCASP VSS cap_cmim w=70.6u l=70.6u                  ; 0.22 of 9.6 pF to VBAT

* CLAMP REPLICA
* VCLAMP sits one replica gate voltage under the cell, so the clamp in pa_core starts to conduct back
* into the cell as soon as MP1's gate rises above it, at every corner alike, and passes only a small
* forward current while the gate is low. The sink is a long NMOS stack on VCASN, because a resistor
* for 0.3 to 0.9 uA would need 4 Mohm of rppd. VCLAMP is held to VSS, not to the cell, so that it
* stays low while the cell is connected and the clamp pulls MP1's gate up with the cell; the replica
* then charges it as far as its own gate voltage allows.
XMREP VCLAMP VCLAMP VBAT VBAT sg13_lv_pmos w=3u l=0.13u ng=3   ; 1/33 of the clamp's width, 3.5 mV Vth sigma
XMS1 VCLAMP VCASN S1 VSS sg13_lv_nmos w=0.15u l=10u         ; 0.26 to 0.87 uA over the corners
XMS2 S1 VCASN S2 VSS sg13_lv_nmos w=0.15u l=10u             ; as XMS1
XMS3 S2 VCASN S3 VSS sg13_lv_nmos w=0.15u l=10u             ; as XMS1
XMS4 S3 VCASN VSS VSS sg13_lv_nmos w=0.15u l=10u            ; as XMS1
XC5 VCLAMP VSS cap_cmim w=32.7u l=32.7u                     ; 1.6 pF, holds VCLAMP against the clamp's coupling
.ends pa_bias
