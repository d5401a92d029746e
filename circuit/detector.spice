.subckt detector RFOUT TEST TDET TREF VDD VSS

* TEST BUFFERS
XMtestb_p testb TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the TEST pin
XMtestb_n testb TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2:1 with XMtestb_p
XMtest_buf_p test_buf testb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the pass NMOS gates
XMtest_buf_n test_buf testb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 2:1 with XMtest_buf_p
XMtestb_late_p testb_late test_buf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; drain pull-downs only
XMtestb_late_n testb_late test_buf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2:1 with XMtestb_late_p

* SHARED GATE BIAS
* One divider feeds both gates through equal resistors that carry no DC, so resistor mismatch
* gives no offset. C_top is sized with R_top C_top = R_bottom C_bottom (gates included), so
* bias steps to its final value when TEST rises instead of charging through the divider.
XMbias_p bias_top testb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 0.6 kohm at ss_cold, 2% of R_top, tables/mos_switch.csv
XMbias_n bias_top testb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; holds bias_top at VSS against pad kicks
XRbias_top bias_top bias VSS rppd w=0.5u l=48u ; 25 kohm, 19 uA at tt
XRbias_bottom bias VSS VSS rppd w=0.5u l=74u ; 38 kohm, bias 0.6 VDD
XCbias_top bias_top bias cap_cmim w=35.5u l=35.5u ; 1.9 pF
XCbias_bottom bias VSS cap_cmim w=16u l=16u ; 0.39 pF
XRiso_det bias gdet VSS rppd w=0.5u l=19u ; 10 kohm, 5 ns with the gate capacitance
XRiso_ref bias gref VSS rppd w=0.5u l=19u ; as XRiso_det

* DETECTOR
XCcouple_det RFOUT gdet cap_cmim w=13.4u l=13.4u ; 0.27 pF, pad load 0.12 pF
XCshunt_det gdet VSS cap_cmim w=9.5u l=9.5u ; 0.14 pF, 0.6 of the pad at the gate, 1.17 V peak at ff_hot

* DRAIN SUPPLY
* An NMOS pull-up keeps the follower drain a threshold below VDD. With a PMOS switch the drain
* reached VDD while the gate was still near VSS, which put over 1.32 V from gate to drain.
XMdrain_up_det VDD test_buf ddet VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; gm/ID 20 at 22 uA, tables/mos_gmid.csv
* The pull-down releases after the pull-up turns on, because releasing it first kicked the
* drain below VSS.
XMdrain_down_det ddet testb_late VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; holds the drain at VSS with TEST low
XCdrain_det ddet VSS cap_cmim w=25.8u l=25.8u ; 1 pF, supplies the charging bursts

* FOLLOWER AND HOLD
XMfollower_det ddet gdet sdet VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; gm/ID 19 at 22 uA, weak inversion at peak current, tables/mos_gmid.csv
XChold_det sdet VSS cap_cmim w=25.8u l=25.8u ; 1 pF
XRbleed_det sdet VSS VSS rppd w=0.5u l=34u ; 18 kohm, 22 uA at tt

* PASS GATE
XMpass_n_det sdet test_buf TDET VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; 80 ohm at full drive at ss_cold (tables/mos_switch.csv), 3.5 kohm with the PMOS near 0.55 V
XMpass_p_det sdet testb TDET VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; twice the NMOS, for 0.3 to 0.9 V at ss_cold

* REPLICA
XCcouple_ref VSS gref cap_cmim w=13.4u l=13.4u ; same loading as the detector gate
XCshunt_ref gref VSS cap_cmim w=9.5u l=9.5u ; as XCshunt_det
XMdrain_up_ref VDD test_buf dref VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; as XMdrain_up_det
XMdrain_down_ref dref testb_late VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; as XMdrain_down_det
XCdrain_ref dref VSS cap_cmim w=25.8u l=25.8u ; as XCdrain_det
XMfollower_ref dref gref sref VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; as XMfollower_det
XChold_ref sref VSS cap_cmim w=25.8u l=25.8u ; as XChold_det
XRbleed_ref sref VSS VSS rppd w=0.5u l=34u ; as XRbleed_det
XMpass_n_ref sref test_buf TREF VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; as XMpass_n_det
XMpass_p_ref sref testb TREF VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; as XMpass_p_det

* WIRE LOADS
Cw_rfout RFOUT VSS 5f
Cw_testb testb VSS 3f
Cw_test_buf test_buf VSS 3f
Cw_bias bias VSS 2f
Cw_gdet gdet VSS 2f
Cw_gref gref VSS 2f
Cw_tdet TDET VSS 5f
Cw_tref TREF VSS 5f

.ends detector
