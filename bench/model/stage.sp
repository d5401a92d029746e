* Jewpa model bench, output stage
.include ../../circuit/pa_driver.spice
.include ../../circuit/pa_core.spice
.include ../../circuit/pa_bias.spice
.include ../../circuit/detector.spice
.include ../../circuit/decoupling.spice

* TIMING
* Times in LO periods. EN rises at period 4 and Y follows the modulator run, which keeps the
* transmit bench's schedule, so the edges are measured over its four quadrant windows, the last
* ending at period 92. Y then stops, high from period 93 and low from period 107, and each static
* resistance is read over the fourteenth period after its edge. At ss_cold the up resistance still
* falls from 97 to 83 ohm between the fourth and the seventh.
.param settled_periods=16
.param tlo={1/915e6}
.param en_periods=4
.param pulses=93
.param low_periods=107
.param stop_periods=121
.param test_amps=2m
.param load_ohm=50
.param tstep=20p

* EDGES OF Y
* The modulator run sets the 10-90 % times of the held edges. The source ramps are 1.25 times
* longer, so that the 10-90 % part of a linear ramp matches them.
.param y_rise=40p
.param y_fall=40p
.param ramp_rise={1.25*y_rise}
.param ramp_fall={1.25*y_fall}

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
* The bench places two sources from the modulator run. Vy_wave (SRC_WAVE to ground) is Y itself up
* to its last low level before the pulses end, so that Y keeps the latch's edge shape, the driver's
* kick on it and its steps at the deviation edges. Imod draws the modulator's mean supply current
* from VDD. With a ramp source and no modulator current the drain sat 5 ps closer to 50 % duty
* than in the macro at tt. The hold source in series then takes Y high and low again for the
* static resistances.
Vy_hold Y SRC_WAVE PWL(0 0 {pulses*tlo} 0 {pulses*tlo+ramp_rise} {vdd} {low_periods*tlo} {vdd}
+ {low_periods*tlo+ramp_fall} 0)
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Ren SRC_EN EN 50
Vtest SRC_TEST 0 0
Rtest SRC_TEST TEST 50

Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Xbias VCASN VCASP VCLAMP VBAT 0 pa_bias
Xcore NPRE PPRE EN VCASN VCASP VCLAMP RFOUT VBAT VDRV 0 pa_core

* LOADS
* The pad as in the transmit bench, with the detector idle on it. The test current leaves the R_S
* end while Y is held high and enters it while Y is held low.
Xdet RFOUT TEST TDET TREF VDD 0 detector
Cw_rfout RFOUT 0 50f
Vmeter_pad RFOUT PAD 0
Rload PAD 0 {load_ohm}
Cpad PAD 0 0.3p
Rdet TDET 0 1meg
Cdet TDET 0 5p
Rref TREF 0 1meg
Cref TREF 0 5p
Vmeter_test xcore.rso ITEST 0
Itest ITEST 0 PWL(0 0 {pulses*tlo} 0 {pulses*tlo+ramp_rise} {test_amps} {low_periods*tlo} {test_amps}
+ {low_periods*tlo+ramp_fall} {-test_amps})

.save v(y) v(xcore.drain) v(xcore.rso) v(vbat) v(pad) i(vmeter_pad) i(vmeter_test)
.csparam tlo={tlo}
.csparam tstep={tstep}
.csparam tsim={stop_periods*tlo+0.2n}
.csparam rail_volts={vdd}
.csparam load_ohm={load_ohm}
.csparam settled_from={settled_periods*tlo}
.csparam settled_to={2*settled_periods*tlo}

.control
* TEST CURRENT
* The stack's resistance grows with its current, by about a fifth from 2 to 9 mA at tt. A first run up
* to the end of the first quadrant window finds the mean load current while switching, and the whole run
* is repeated with that as the test current.
tran $&tstep $&settled_to
let load_amps = abs(v(pad)) / load_ohm
meas tran switching_amps avg load_amps from=$&settled_from to=$&settled_to
set test_amps = "$&switching_amps"
alterparam test_amps = $test_amps
reset
tran $&tstep $&tsim
let out_amps = i(vmeter_test) + i(vmeter_pad)
let in_amps = -out_amps
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(y) v(xcore.drain) v(xcore.rso) v(vbat) v(pad) out_amps in_amps
echo "lo_hz 915e6" > stage.timing
echo "rail_volts $&rail_volts" >> stage.timing
echo "test_amps $test_amps" >> stage.timing
let k = 0
while k < 4
  let start = 12 + 20 * k + 4
  let stop = 12 + 20 * (k + 1)
  echo "window quadrant$&k $&start $&stop" >> stage.timing
  let k = k + 1
end
echo "window up 106 107" >> stage.timing
echo "window down 120 121" >> stage.timing
.endc
.end
