* Jewpa transmit bench
.include fixture.spice

* TIMING
* EN rises at period 4, and the deviation steps at periods 40, 60 and 80. Each quadrant is measured
* over the last 4 of its 20 periods: up to 36 periods after EN for quadrant 0 (MP1's gate climbs
* to its restored level for about 30 periods after EN at sf_hot with a 1.2 V cell), and up to 20
* periods after its step for the others (C_B settles with a time constant of about 4 periods at
* ss_cold). Against quadrants of 114 periods these windows read H2 within 0.4 dB and power within
* 0.03 dB at every corner and both ends of the cell range (make settled).
.param ten={4*tlo}
.param quad_periods=20
.param first_periods=20
.param measure_periods=4
.param save_gates=0
.param tquad={quad_periods*tlo}
.param tfirst={first_periods*tlo}
.param tstop={tfirst+4*tquad}
.param rot=0
.csparam tlo={tlo}
.func quadrant(k) {(k+rot)-4*floor((k+rot)/4)}
.func dev_i(k) {quadrant(k) < 2 ? 1 : 0}
.func dev_q(k) {abs(quadrant(k)-1.5) < 1 ? 1 : 0}

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0

* DEVIATION, STATIC IN EACH QUADRANT
Vdev_i SRC_DI 0 PWL(0 {vdd*dev_i(0)} {tfirst+tquad} {vdd*dev_i(0)} {tfirst+tquad+0.5n} {vdd*dev_i(1)}
+ {tfirst+2*tquad} {vdd*dev_i(1)} {tfirst+2*tquad+0.5n} {vdd*dev_i(2)}
+ {tfirst+3*tquad} {vdd*dev_i(2)} {tfirst+3*tquad+0.5n} {vdd*dev_i(3)})
Vdev_q SRC_DQ 0 PWL(0 {vdd*dev_q(0)} {tfirst+tquad} {vdd*dev_q(0)} {tfirst+tquad+0.5n} {vdd*dev_q(1)}
+ {tfirst+2*tquad} {vdd*dev_q(1)} {tfirst+2*tquad+0.5n} {vdd*dev_q(2)}
+ {tfirst+3*tquad} {vdd*dev_q(2)} {tfirst+3*tquad+0.5n} {vdd*dev_q(3)})

* CONTROLS
Vtx SRC_TX 0 {vdd}
Ven SRC_EN 0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
Vtest SRC_TEST 0 0
.save v(rfout) i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd) v(xdut.xcore.pgate) v(xdut.vcasn) v(xdut.vcasp)
.csparam first_periods={first_periods}
.csparam quad_periods={quad_periods}
.csparam measure_periods={measure_periods}
.csparam save_gates={save_gates}
.csparam tsim={tstop+0.2n}
* ngspice never steps further than tstep, so tstep only caps the step; the truncation error
* sets it below that.
.param tstep=20p
.csparam tstep={tstep}
.csparam cell_volts={vbat}
.csparam rail_volts={vdd}

.control
tran $&tstep $&tsim
set wr_singlescale
set wr_vecnames
wrdata transmit.dat v(rfout) i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd)
if save_gates
  wrdata gates.dat v(xdut.xcore.pgate) v(xdut.vcasn) v(xdut.vcasp)
end
echo "lo_hz 915e6" > transmit.timing
echo "load_ohm 50" >> transmit.timing
let k = 0
while k < 4
  let start = first_periods + (k+1)*quad_periods - measure_periods
  let stop = first_periods + (k+1)*quad_periods
  echo "window quadrant$&k $&start $&stop" >> transmit.timing
  let k = k + 1
end
echo "current vbat i(vmeter_vbat) 1 $&cell_volts" >> transmit.timing
echo "current vdrv i(vmeter_vdrv) 1 $&rail_volts" >> transmit.timing
echo "current vdd i(vmeter_vdd) 1 $&rail_volts" >> transmit.timing
.endc
.end
