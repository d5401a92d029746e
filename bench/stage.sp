* Jewpa output stage bench
.include ../circuit/pa_driver.spice
.include ../circuit/pa_bias.spice

* TIMING
* Times in LO periods. EN rises from idle at period 4 and the pad is measured over periods 16 to 32,
* as in the first quadrant of the transmit bench. Y then stops, high from period 34 and low from
* period 41, and each static resistance is read over the seventh period after its edge. By then the
* current that still recharges C_B through the load is 1 % of the test current at most and is counted
* with it, and MP1's gate has relaxed through its divider by about a tenth of its coupled swing.
.param tlo={1/915e6}
.param tedge=80p
.param en_periods=4
.param pulses=34
.param low_periods=41
.param stop_periods=48
.param test_amps=2m
* ngspice never steps further than tstep, so tstep only caps the step; the truncation error
* sets it below that.
.param tstep=20p

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0

* INPUTS
* The pulse train ends low after its last period, and the hold source in series then takes Y high
* at the next rising edge and low again for the down resistance.
Vy_pulses SRC_PULSES 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo} {pulses})
Vy_hold SRC_Y SRC_PULSES PWL(0 0 {pulses*tlo} 0 {pulses*tlo+tedge} {vdd} {low_periods*tlo} {vdd} {low_periods*tlo+tedge} 0)
Ry SRC_Y Y 500
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Ren SRC_EN EN 50

* LOADS
* The test current leaves the R_S end while Y is held high and enters it while Y is held low.
Vmeter_pad RFOUT PAD 0
Rload PAD 0 50
Cpad PAD 0 0.3p
Vmeter_test xcore.rso TEST 0
Itest TEST 0 PWL(0 0 {pulses*tlo} 0 {pulses*tlo+tedge} {test_amps} {low_periods*tlo} {test_amps}
+ {low_periods*tlo+tedge} {-test_amps})

Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Xbias VCASN VCASP VCLAMP VBAT 0 pa_bias
Xcore NPRE PPRE VCASN VCASP VCLAMP RFOUT VBAT VDRV 0 pa_core

.save v(rfout) v(vbat) v(xcore.rso) i(vmeter_pad) i(vmeter_test)
.csparam tlo={tlo}
.csparam tstep={tstep}
.csparam tsim={stop_periods*tlo+0.2n}

.control
tran $&tstep $&tsim
let out_amps = i(vmeter_test) + i(vmeter_pad)
let in_amps = -out_amps
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(rfout) v(vbat) v(xcore.rso) out_amps in_amps
echo "lo_hz 915e6" > stage.timing
echo "load_ohm 50" >> stage.timing
echo "window settled 16 32" >> stage.timing
echo "resistance up v(vbat) v(xcore.rso) 40 41 out_amps" >> stage.timing
echo "resistance down v(xcore.rso) 0 47 48 in_amps" >> stage.timing
.endc
.end
