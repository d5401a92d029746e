* Jewpa model bench, modulator edges
.include ../../circuit/modulator.spice
.include ../../circuit/pa_driver.spice
.include ../../circuit/decoupling.spice

* TIMING
* Times in LO periods, on the transmit bench's schedule: EN at 4, the first deviation edge at 40
* and one every 20 periods after it. Each quadrant is measured over its last four periods, as there,
* so that the stage deck sees Y with the same steps.
.param tlo={1/915e6}
.param tedge=0.1n
.param en_periods=4
.param first_periods=20
.param quad_periods=20
.param measure_periods=4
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
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Ren SRC_EN EN 50

* The modulator's own supply current is metered for the stage deck, which draws it from the
* shared rail as the macro does.
Vmeter_mod VDD VDD_MOD 0
Xmod LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN Y VDD_MOD 0 modulator

* LOAD
* The driver chains as the load of Y, with the gate capacitance of the last drivers on their
* outputs (1.7 fF/um NMOS and 1.5 fF/um PMOS at L = 0.13 um, mos_switch.csv).
Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Cload_npre NPRE 0 46f
Cload_ppre PPRE 0 175f

.save v(y) v(xmod.line_ip) v(xmod.a) i(vmeter_mod)
.csparam tlo={tlo}
.csparam tedge={tedge}
.csparam tsim={tstop+tlo+0.2n}
.csparam first_periods={first_periods}
.csparam quad_periods={quad_periods}
.csparam measure_periods={measure_periods}
.csparam rail_volts={vdd}

.control
tran 10p $&tsim
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(y) v(xmod.line_ip) v(xmod.a) i(vmeter_mod)
echo "lo_hz 915e6" > modulator.timing
echo "rail_volts $&rail_volts" >> modulator.timing
echo "edge_seconds $&tedge" >> modulator.timing
let k = 0
while k < 4
  let start = first_periods + (k + 1) * quad_periods - measure_periods
  let stop = first_periods + (k + 1) * quad_periods
  echo "window $&k $&start $&stop" >> modulator.timing
  let k = k + 1
end
.endc
.end
