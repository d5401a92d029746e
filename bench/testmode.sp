* Jewpa production-test bench
.include fixture.spice

* TIMING
* TEST rises once the stage has settled, as in production test, so that the enable transient does
* not land on the detector's gate bias. Eight periods from period 104 are measured, where the reading
* is within 0.3 mV of its value 24 periods later (0.02 dB of power).
.param en_periods=8
.param test_periods=24
.param start_periods=104
.param stop_periods=112
* ngspice never steps further than tstep, so tstep only caps the step; the truncation error
* sets it below that.
.param tstep=20p

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0

* INPUTS
Vdev_i SRC_DI 0 {vdd}
Vdev_q SRC_DQ 0 0
Vtx SRC_TX 0 {vdd}
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Vtest SRC_TEST 0 PWL(0 0 {test_periods*tlo} 0 {test_periods*tlo+0.2n} {vdd})

.save v(rfout) v(tdet) v(tref) v(vbat) v(xdut.xdet.gdet) v(xdut.xdet.sdet) v(xdut.xdet.ddet)
+ v(xdut.xdet.gref) v(xdut.xdet.sref) v(xdut.xdet.dref) i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd)
.csparam tlo={tlo}
.csparam tstep={tstep}
.csparam start_periods={start_periods}
.csparam stop_periods={stop_periods}
.csparam cell_volts={vbat}
.csparam rail_volts={vdd}

.control
let run_end = stop_periods*tlo + 0.2e-9
tran $&tstep $&run_end
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(rfout) v(tdet) v(tref) v(vbat) v(xdut.xdet.gdet) v(xdut.xdet.sdet) v(xdut.xdet.ddet) v(xdut.xdet.gref) v(xdut.xdet.sref) v(xdut.xdet.dref) i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd)
let start = start_periods*tlo
let stop = stop_periods*tlo
echo "lo_hz 915e6" > testmode.timing
echo "load_ohm 50" >> testmode.timing
echo "window settled $&start_periods $&stop_periods" >> testmode.timing
echo "reading v(tdet) v(tref) $&start $&stop" >> testmode.timing
echo "current vbat i(vmeter_vbat) 1 $&cell_volts" >> testmode.timing
echo "current vdrv i(vmeter_vdrv) 1 $&rail_volts" >> testmode.timing
echo "current vdd i(vmeter_vdd) 1 $&rail_volts" >> testmode.timing
echo "state test testmode.dat $&start_periods $&stop_periods" >> testmode.timing
echo "device xmfollower_det v(xdut.xdet.ddet) v(xdut.xdet.gdet) v(xdut.xdet.sdet) 0" >> testmode.timing
echo "device xmfollower_ref v(xdut.xdet.dref) v(xdut.xdet.gref) v(xdut.xdet.sref) 0" >> testmode.timing
.endc
.end
