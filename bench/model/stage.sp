* Jewpa model bench, output stage
.include ../../circuit/pa_driver.spice
.include ../../circuit/pa_core.spice
.include ../../circuit/pa_bias.spice
.include ../../circuit/detector.spice
.include ../../circuit/decoupling.spice

* TIMING
* Times in LO periods. EN rises at period 4 and Y follows the modulator run, which keeps the
* transmit bench's schedule, so the edges are measured over its four quadrant windows, the last
* ending at period 100. The run goes one period further for the last drain edges.
.param tlo={1/915e6}
.param en_periods=4
.param pulses=101
.param load_ohm=50
.param tstep=20p

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0
Xdec VBAT VDRV VDD 0 decoupling

* INPUTS
* The bench places two sources from the modulator run. Vy_wave (Y to ground) is Y itself, so that
* Y keeps the latch's edge shape, the driver's kick on it and its steps at the deviation edges, and
* Imod draws the modulator's mean supply current from VDD. With a ramp source and no modulator
* current the drain sat 5 ps closer to 50 % duty than in the macro at tt.
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Ren SRC_EN EN 50
Vtest SRC_TEST 0 0
Rtest SRC_TEST TEST 50

Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Xbias VCASN VCASP VCLAMP VBAT 0 pa_bias
Xcore NPRE PPRE VCASN VCASP VCLAMP RFOUT VBAT VDRV 0 pa_core

* LOADS
* The pad as in the transmit bench, with the detector idle on it.
Xdet RFOUT TEST TDET TREF VDD 0 detector
Cw_rfout RFOUT 0 50f
Vmeter_pad RFOUT PAD 0
Rload PAD 0 {load_ohm}
Cpad PAD 0 0.3p
Rdet TDET 0 1meg
Cdet TDET 0 5p
Rref TREF 0 1meg
Cref TREF 0 5p

.save v(y) v(xcore.drain) v(xcore.rso) v(vbat) v(pad) i(vmeter_pad)
.csparam tstep={tstep}
.csparam tsim={pulses*tlo}
.csparam rail_volts={vdd}

.control
tran $&tstep $&tsim
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(y) v(xcore.drain) v(xcore.rso) v(vbat) v(pad) i(vmeter_pad)
echo "lo_hz 915e6" > stage.timing
echo "rail_volts $&rail_volts" >> stage.timing
let k = 0
while k < 4
  let start = 20 + 20 * (k + 1) - 4
  let stop = 20 + 20 * (k + 1)
  echo "window quadrant$&k $&start $&stop" >> stage.timing
  let k = k + 1
end
.endc
.end
