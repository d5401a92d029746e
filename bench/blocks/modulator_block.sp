modulator block bench

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuit/lo_buffer.spice
.include ../../circuit/dev_buffer.spice
.include ../../circuit/xor_rf.spice
.include ../../circuit/setreset_latch.spice
.include ../../circuit/pa_driver.spice
.include ../../circuit/decoupling.spice

.option method=gear reltol=3e-4
.param vdd=1.2
.param vbat=1.5

* TIMING
.param tlo={1/915e6}
.param tedge=0.1n
.param ten={2*tlo}
.param quad_periods=10
.param first_periods=6
.param tquad={quad_periods*tlo}
.param tfirst={first_periods*tlo}
.param tstop={tfirst+4*tquad}
.func dev_i(k) {k < 2 ? 1 : 0}
.func dev_q(k) {abs(k-1.5) < 1 ? 1 : 0}

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL VBAT 2
Xdec VBAT VDRV VDD 0 decoupling

* LO
Vlo_ip SRC_IP 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_in SRC_IN 0 PULSE(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_qp SRC_QP 0 PULSE(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_qn SRC_QN 0 PULSE(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_ip SRC_IP LO_IP 50
Rlo_in SRC_IN LO_IN 50
Rlo_qp SRC_QP LO_QP 50
Rlo_qn SRC_QN LO_QN 50

* DEVIATION, STATIC IN EACH QUADRANT
Vdev_i SRC_DI 0 PWL(0 {vdd*dev_i(0)} {tfirst+tquad} {vdd*dev_i(0)} {tfirst+tquad+0.5n} {vdd*dev_i(1)}
+ {tfirst+2*tquad} {vdd*dev_i(1)} {tfirst+2*tquad+0.5n} {vdd*dev_i(2)}
+ {tfirst+3*tquad} {vdd*dev_i(2)} {tfirst+3*tquad+0.5n} {vdd*dev_i(3)})
Vdev_q SRC_DQ 0 PWL(0 {vdd*dev_q(0)} {tfirst+tquad} {vdd*dev_q(0)} {tfirst+tquad+0.5n} {vdd*dev_q(1)}
+ {tfirst+2*tquad} {vdd*dev_q(1)} {tfirst+2*tquad+0.5n} {vdd*dev_q(2)}
+ {tfirst+3*tquad} {vdd*dev_q(2)} {tfirst+3*tquad+0.5n} {vdd*dev_q(3)})
Rdev_i SRC_DI DEV_I 50
Rdev_q SRC_DQ DEV_Q 50

* CONTROLS
Vtx SRC_TX 0 {vdd}
Rtx SRC_TX TX 50
Ven SRC_EN 0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
Ren SRC_EN EN 50

* MODULATOR
* Connected and loaded as in circuit/jewpa_tx.spice.
Xbuf_ip LO_IP EN LINE_IP VDD 0 lo_buffer
Xbuf_in LO_IN EN LINE_IN VDD 0 lo_buffer
Xbuf_qp LO_QP EN LINE_QP VDD 0 lo_buffer
Xbuf_qn LO_QN EN LINE_QN VDD 0 lo_buffer
Xdev DEV_I DEV_Q TX DI DIB DQP DQPB VDD 0 dev_buffer
Xxor_a LINE_IP LINE_IN DI DIB A VDD 0 xor_rf
Xxor_ab LINE_IN LINE_IP DI DIB AB VDD 0 xor_rf
Xxor_b LINE_QP LINE_QN DQP DQPB B VDD 0 xor_rf
Xxor_bb LINE_QN LINE_QP DQP DQPB BB VDD 0 xor_rf
Xlatch A BB AB B Y VDD 0 setreset_latch
Cw_line_ip LINE_IP 0 10f
Cw_line_in LINE_IN 0 10f
Cw_line_qp LINE_QP 0 10f
Cw_line_qn LINE_QN 0 10f
Cw_a A 0 5f
Cw_ab AB 0 5f
Cw_b B 0 5f
Cw_bb BB 0 5f
Cw_y Y 0 10f

* LOAD
* The driver chains as the load of Y, with the gate capacitance of the last drivers on their
* outputs (1.7 fF/um NMOS and 1.5 fF/um PMOS at L = 0.13 um, mos_switch.csv).
Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Cload_npre NPRE 0 46f
Cload_ppre PPRE 0 175f

.save v(y) v(lo_ip) i(vmeter_vdd)
.csparam tlo={tlo}
.csparam tedge={tedge}
.csparam tsim={tstop+0.2n}
.csparam first_periods={first_periods}
.csparam quad_periods={quad_periods}
.csparam rail_volts={vdd}

.control
tran 10p $&tsim
let half = rail_volts / 2
let hertz = 1 / tlo
let delay_worst = 0
let duty_worst = 0

* Y copies QN, IN, QP and IP in turn, so its edges follow that pin's rising edges.
let lag = vector(4)
let lag[0] = 0.75
let lag[1] = 0.5
let lag[2] = 0.25
let lag[3] = 0

* EDGES AND DUTY
* Each quadrant is measured over its last six periods, from the middle of the source edges.
let k = 0
while k < 4
  let first = first_periods + (k + 1) * quad_periods - 6
  let set_sum = 0
  let reset_sum = 0
  let j = 0
  while j < 6
    let pin_at = (first + j + lag[k]) * tlo + tedge / 2
    let pin_back = pin_at + tlo / 2
    meas tran rise_at when v(y)=$&half rise=1 td=$&pin_at
    meas tran fall_at when v(y)=$&half fall=1 td=$&pin_back
    let set_sum = set_sum + rise_at - pin_at
    let reset_sum = reset_sum + fall_at - pin_back
    let j = j + 1
  end

  let set_ps = 1e12 * set_sum / 6
  let reset_ps = 1e12 * reset_sum / 6
  let duty_pct = 50 + 100 * (reset_ps - set_ps) * 1e-12 / tlo
  let skew_ps = set_ps - reset_ps

  let from = first * tlo
  let to = (first + 6) * tlo
  let first_cos = v(y) * cos(2 * pi * hertz * time)
  let first_sin = v(y) * sin(2 * pi * hertz * time)
  let second_cos = v(y) * cos(4 * pi * hertz * time)
  let second_sin = v(y) * sin(4 * pi * hertz * time)
  meas tran first_c integ first_cos from=$&from to=$&to
  meas tran first_s integ first_sin from=$&from to=$&to
  meas tran second_c integ second_cos from=$&from to=$&to
  meas tran second_s integ second_sin from=$&from to=$&to
  let h2_dbc = 10 * log10((second_c^2 + second_s^2) / (first_c^2 + first_s^2))

  echo "duty_pct_q$&k = $&duty_pct"
  echo "set_ps_q$&k = $&set_ps"
  echo "reset_ps_q$&k = $&reset_ps"
  echo "h2_dbc_q$&k = $&h2_dbc"
  if abs(skew_ps) > abs(delay_worst)
    let delay_worst = skew_ps
  end
  if abs(duty_pct - 50) > abs(duty_worst)
    let duty_worst = duty_pct - 50
  end
  let k = k + 1
end

* SUPPLY
let start = first_periods * tlo
let stop = (first_periods + 4 * quad_periods) * tlo
meas tran vdd_amps avg i(vmeter_vdd) from=$&start to=$&stop
let current_vdd_ma = 1e3 * vdd_amps

* OUTPUT SWING
* Overshoot of Y adds to the stress on the driver gates, so it is printed with the rest.
meas tran y_top max v(y) from=$&start to=$&stop
meas tran y_bottom min v(y) from=$&start to=$&stop
let y_over_mv = 1e3 * (y_top - rail_volts)
let y_under_mv = -1e3 * y_bottom
echo "duty_error_pct = $&duty_worst"
echo "skew_ps = $&delay_worst"
echo "current_vdd_ma = $&current_vdd_ma"
echo "y_over_mv = $&y_over_mv"
echo "y_under_mv = $&y_under_mv"
.endc
.end
