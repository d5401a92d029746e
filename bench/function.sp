* Jewpa function bench
.include fixture.spice

* TIMING
* Blocks of 16 LO periods from period 8, measured over their last 12.
.param block=16
.param first=8
.param ten={4*tlo}
.func tb(k) {(first+k*block)*tlo}
.param tstop={tb(6)}
.param vh={vdd}

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0

* DEVIATION AND DATA
* Quadrants 0 1 2 with TX high, then 2 3 0 with TX low.
Vdev_i SRC_DI 0 PWL(0 {vh} {tb(2)} {vh} {tb(2)+0.5n} 0 {tb(5)} 0 {tb(5)+0.5n} {vh})
Vdev_q SRC_DQ 0 PWL(0 0 {tb(1)} 0 {tb(1)+0.5n} {vh} {tb(4)} {vh} {tb(4)+0.5n} 0)
Vtx SRC_TX 0 PWL(0 {vh} {tb(3)} {vh} {tb(3)+0.2n} 0)

* CONTROLS
Ven SRC_EN 0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
Vtest SRC_TEST 0 0

.save v(rfout)
.csparam first={first}
.csparam block={block}
.csparam tsim={tstop+0.2n}
* ngspice never steps further than tstep, so tstep only caps the step; the truncation error
* sets it below that.
.param tstep=10p
.csparam tstep={tstep}

.control
tran $&tstep $&tsim
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfout)
echo "lo_hz 915e6" > function.timing
echo "load_ohm 50" >> function.timing
let k = 0
while k < 6
  let start = first + k*block + 4
  let stop = first + (k+1)*block
  if k < 3
    echo "interval block$&k $&start $&stop 1" >> function.timing
  else
    echo "interval block$&k $&start $&stop 0" >> function.timing
  end
  let k = k + 1
end
echo "step block0 block1 90" >> function.timing
echo "step block1 block2 90" >> function.timing
echo "step block3 block4 -90" >> function.timing
echo "step block4 block5 -90" >> function.timing
.endc
.end
