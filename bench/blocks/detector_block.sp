detector block bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuit/detector.spice

.param vdd=1.2
.param amp=1.9 ; 0.59 V peak at the pad
.param period='1/915e6' edge=80p
.param t_test=20n t_stop=180n

* SUPPLY
Vsup supply 0 {vdd}
Rsup supply vdd 5

* OUTPUT STAGE AND PAD
Vrf stage_source 0 pulse(0 {amp} 0 {edge} {edge} {period/2-edge} {period})
Rstage stage_source stage 45
Cblock stage rfout 10p
Rpad rfout 0 50
Cpad rfout 0 0.3p

* TEST ENABLE
Vtest test_source 0 pulse(0 {vdd} {t_test} 0.2n 0.2n 1 2)
Rtest test_source test 50

Xdut rfout test tdet tref vdd 0 detector

* PIN LOADS
Rdet tdet 0 1Meg
Cdet tdet 0 5p
Rref tref 0 1Meg
Cref tref 0 5p

.save v(rfout) v(tdet) v(tref) v(test) v(vdd) i(vsup)
.save v(xdut.testb) v(xdut.test_buf) v(xdut.testb_late) v(xdut.bias_top)
.save v(xdut.gdet) v(xdut.gref) v(xdut.ddet) v(xdut.dref)
.save v(xdut.sdet) v(xdut.sref)
.tran 5p {t_stop}

.control
run
define amax(x, y) (x + y + abs(x - y)) / 2
define stress(d, g, s, b) amax(amax(abs(g - s), abs(g - d)), amax(abs(g - b), abs(d - s)))
let t_end = vecmax(time)
let t_last = t_end - 20n
let test_half = v(vdd)[0] / 2

* READING AND PAD SWING
let reading = v(tdet) - v(tref)
meas tran reading_avg avg reading from=$&t_last to=$&t_end
meas tran pad_max max v(rfout) from=$&t_last to=$&t_end
meas tran pad_min min v(rfout) from=$&t_last to=$&t_end
let reading_mv = 1000 * reading_avg
let pad_vpp = pad_max - pad_min

* SETTLING
* Taken from the last time the reading leaves a band of 5% around its final value.
meas tran test_at when v(test)=$&test_half rise=1
let outside = abs(reading - reading_avg) - 0.05 * abs(reading_avg)
meas tran settled_at when outside=0 cross=last
let settle_ns = 1e9 * (settled_at - test_at)

* SUPPLY CURRENT
* The off window holds a whole number of RF periods, so displacement current averages out.
let t_off_end = test_at - 1n
let t_off_start = t_off_end - 12 / 915e6
meas tran supply_off avg i(vsup) from=$&t_off_start to=$&t_off_end
meas tran supply_test avg i(vsup) from=$&t_last to=$&t_end
let current_off_ua = -1e6 * supply_off
let current_test_ua = -1e6 * supply_test

* DEVICE STRESS
let vss = 0 * time
let s_testb_p = stress(v(xdut.testb), v(test), v(vdd), v(vdd))
let s_testb_n = stress(v(xdut.testb), v(test), vss, vss)
let s_test_buf_p = stress(v(xdut.test_buf), v(xdut.testb), v(vdd), v(vdd))
let s_test_buf_n = stress(v(xdut.test_buf), v(xdut.testb), vss, vss)
let s_testb_late_p = stress(v(xdut.testb_late), v(xdut.test_buf), v(vdd), v(vdd))
let s_testb_late_n = stress(v(xdut.testb_late), v(xdut.test_buf), vss, vss)
let s_bias_p = stress(v(xdut.bias_top), v(xdut.testb), v(vdd), v(vdd))
let s_bias_n = stress(v(xdut.bias_top), v(xdut.testb), vss, vss)
let s_drain_up_det = stress(v(vdd), v(xdut.test_buf), v(xdut.ddet), vss)
let s_drain_down_det = stress(v(xdut.ddet), v(xdut.testb_late), vss, vss)
let s_follower_det = stress(v(xdut.ddet), v(xdut.gdet), v(xdut.sdet), vss)
let s_pass_n_det = stress(v(xdut.sdet), v(xdut.test_buf), v(tdet), vss)
let s_pass_p_det = stress(v(xdut.sdet), v(xdut.testb), v(tdet), v(vdd))
let s_drain_up_ref = stress(v(vdd), v(xdut.test_buf), v(xdut.dref), vss)
let s_drain_down_ref = stress(v(xdut.dref), v(xdut.testb_late), vss, vss)
let s_follower_ref = stress(v(xdut.dref), v(xdut.gref), v(xdut.sref), vss)
let s_pass_n_ref = stress(v(xdut.sref), v(xdut.test_buf), v(tref), vss)
let s_pass_p_ref = stress(v(xdut.sref), v(xdut.testb), v(tref), v(vdd))
let stress_volts = 0
set stress_device = none
foreach device testb_p testb_n test_buf_p test_buf_n testb_late_p testb_late_n bias_p bias_n drain_up_det drain_down_det follower_det pass_n_det pass_p_det drain_up_ref drain_down_ref follower_ref pass_n_ref pass_p_ref
  meas tran stress_$device max s_$device
  if stress_$device > stress_volts
    let stress_volts = stress_$device
    set stress_device = $device
  end
end

* FIGURES
echo "reading_mv = $&reading_mv"
echo "pad_vpp = $&pad_vpp"
echo "settle_ns = $&settle_ns"
echo "current_test_ua = $&current_test_ua"
echo "current_off_ua = $&current_off_ua"
echo "stress_volts = $&stress_volts"
echo "stress_device: $stress_device"
.endc

.end
