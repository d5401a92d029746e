* Jewpa enable and device-stress bench
.include fixture.spice

* TIMING
* Times in LO periods, so that every window holds whole periods.
.param trail=5n
.param lo_periods=16
.param en_periods=32
.param test_periods=96
.param off_periods=120
.param stop_periods=128
* ngspice never steps further than tstep. 10 ps holds the step at 10 ps or less around every
* edge of the rail and EN, so the stress peaks are resolved.
.param tstep=10p

* STATE OF EACH RUN
.param cell_ramp=0
.param rail_initial=0
.param force_drain=0
.param drain_level=0
.param force_bias=0

* SUPPLIES
Vcell CELL 0 PWL(0 {vbat*(1-cell_ramp)} 10n {vbat*(1-cell_ramp)} 1.01u {vbat})
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0
Vrail RAIL 0 PWL(0 {vdd*rail_initial} {trail} {vdd*rail_initial} {trail+10n} {vdd})
Rrail RAIL RAILR 5
Vmeter_vdd RAILR VDD 0
Vmeter_vdrv RAILR VDRV 0

* INPUTS FOLLOW THE RAIL
.param lo_start={lo_periods*tlo}
Vdev_i SRC_DI 0 PWL(0 {vdd*rail_initial} {trail} {vdd*rail_initial} {trail+10n} {vdd})
Vdev_q SRC_DQ 0 0
Vtx SRC_TX 0 PWL(0 {vdd*rail_initial} {trail} {vdd*rail_initial} {trail+10n} {vdd})
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd} {off_periods*tlo} {vdd} {off_periods*tlo+0.2n} 0)
Vtest SRC_TEST 0 PWL(0 0 {test_periods*tlo} 0 {test_periods*tlo+0.2n} {vdd} {off_periods*tlo} {vdd} {off_periods*tlo+0.2n} 0)

* FORCING, ONLY IN THE RUNS THAT ASK FOR IT
* The drain node is held at a leakage extreme through sleep and rail rise. The reference run holds
* the cascode and clamp gates at their divider values with large capacitors, as in a long run.
Rforce_drain xdut.xcore.drain FORCE_DRAIN {force_drain ? 1 : 1e12}
Vforce_drain FORCE_DRAIN 0 {drain_level*vbat}
Cforce_vcasn xdut.vcasn 0 {force_bias ? 1u : 1f}
Cforce_vcasp xdut.vcasp 0 {force_bias ? 1u : 1f}
Cforce_vclamp xdut.vclamp 0 {force_bias ? 1u : 1f}

.save v(rfout) i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd)

.csparam tlo={tlo}
.csparam tstep={tstep}
.csparam stop_periods={stop_periods}
.csparam cell_volts={vbat}
.csparam rail_volts={vdd}

.control
* STRESSED NODES
* Every net of every MOS below Xdut, listed from this deck as run. reset drops the saves that
* the control block makes, so each stressed run saves them again after its reset.
shell PYTHONPATH=$ROOT python3 -m jewpa.netlist run.sp --script device_nodes.ng
source device_nodes.ng
set supplies = ( i(vmeter_vbat) i(vmeter_vdrv) i(vmeter_vdd) )
set filetype=binary

* CELL CONNECTION: the cell rises from 0 in 1 us with the rail off
* The run goes on 3 us past the ramp, because MP1's gate and VCLAMP follow the cell through
* high-impedance paths and the largest stress can come after the ramp has ended.
alterparam cell_ramp=1
alterparam rail_initial=0
alterparam trail=6u
alterparam lo_periods=6000
alterparam en_periods=6000
alterparam test_periods=6100
alterparam off_periods=6200
reset
save $device_nodes
tran 1n 4u
write connect.raw $device_nodes

* RAIL RISE WITH THE DRAIN NODE HELD LOW, THEN HIGH
alterparam cell_ramp=0
alterparam trail=5n
alterparam force_drain=1
alterparam drain_level=0
reset
save $device_nodes
tran $&tstep 30n
write rise_low.raw $device_nodes
alterparam drain_level=1
reset
save $device_nodes
tran $&tstep 30n
write rise_high.raw $device_nodes

* SETTLED REFERENCE: rail up from the start, biases held, EN at period 8
* The window is 24 to 40 periods after EN, after MP1's gate and C_B have settled.
alterparam force_drain=0
alterparam force_bias=1
alterparam rail_initial=1
alterparam lo_periods=0
alterparam en_periods=8
reset
let run_end = 48*tlo + 0.2e-9
tran $&tstep $&run_end
write reference.raw v(rfout) $supplies

* MAIN RUN: sleep, rail rise, EN, transmission, TEST, EN falling
* The settling window ends 88 periods (96 ns) after EN. The pad's power is within 0.05 dB of its
* settled value 28 periods after EN at every corner, and make settled compares the transmit bench
* with a run over 500 ns long, so a longer window would add CPU and no information. The transmit
* state is read 32 to 64 periods after EN. TEST rises 24 periods before the window's end, where
* the follower's gate is within 5 mV of its peak, so the detector is stressed while any disturbance
* it gives the pad still counts against settling.
alterparam force_bias=0
alterparam rail_initial=0
alterparam lo_periods=16
alterparam en_periods=32
alterparam test_periods=96
alterparam off_periods=120
reset
save $device_nodes
let run_end = stop_periods*tlo + 0.2e-9
tran $&tstep $&run_end
write enable.raw $device_nodes v(rfout) $supplies

let edge = 32*tlo + 0.1e-9
let settle_end = 120*tlo
echo "lo_hz 915e6" > enable.timing
echo "load_ohm 50" >> enable.timing
echo "enable $&edge $&settle_end" >> enable.timing
echo "reference reference.raw 32 48" >> enable.timing
echo "stress connect.raw" >> enable.timing
echo "stress rise_low.raw" >> enable.timing
echo "stress rise_high.raw" >> enable.timing
echo "current vbat i(vmeter_vbat) 1 $&cell_volts" >> enable.timing
echo "current vdrv i(vmeter_vdrv) 1 $&rail_volts" >> enable.timing
echo "current vdd i(vmeter_vdd) 1 $&rail_volts" >> enable.timing
* Sleep and idle are read where a run starts from its operating point. In the main run the idle
* current is still settling when EN rises, because the rail's rise couples MP1's gate over the cell
* and the clamp brings it back. The reference run starts idle with the rail up, and
* its LO runs from the start, so two periods are left for the first edges.
echo "state sleep enable.raw 0 4" >> enable.timing
echo "state idle reference.raw 2 8" >> enable.timing
echo "state transmit enable.raw 64 96" >> enable.timing
echo "device xmp1 v(xdut.xcore.xp) v(xdut.xcore.pgate) v(vbat) v(vbat)" >> enable.timing
echo "device xmp2 v(xdut.xcore.drain) v(xdut.vcasp) v(xdut.xcore.xp) v(vbat)" >> enable.timing
echo "device xmn2 v(xdut.xcore.drain) v(xdut.vcasn) v(xdut.xcore.xn) 0" >> enable.timing
echo "device xmn1 v(xdut.xcore.xn) v(xdut.xcore.ngate) 0 0" >> enable.timing
echo "device xmclamp v(vbat) v(xdut.vclamp) v(xdut.xcore.pgate) v(vbat)" >> enable.timing
echo "device xmreplica v(xdut.vclamp) v(xdut.vclamp) v(vbat) v(vbat)" >> enable.timing
echo "device xmsink1 v(xdut.vclamp) v(xdut.vcasn) v(xdut.xbias.s1) 0" >> enable.timing
echo "device xmsink2 v(xdut.xbias.s1) v(xdut.vcasn) v(xdut.xbias.s2) 0" >> enable.timing
echo "device xmsink3 v(xdut.xbias.s2) v(xdut.vcasn) v(xdut.xbias.s3) 0" >> enable.timing
echo "device xmsink4 v(xdut.xbias.s3) v(xdut.vcasn) 0 0" >> enable.timing
echo "device xmfollower_det v(xdut.xdet.ddet) v(xdut.xdet.gdet) v(xdut.xdet.sdet) 0" >> enable.timing
echo "device xmfollower_ref v(xdut.xdet.dref) v(xdut.xdet.gref) v(xdut.xdet.sref) 0" >> enable.timing
* Every MOS of the netlist that no device line describes gives the rail stress.
echo "netlist run.sp" >> enable.timing
foreach node $device_nodes
  echo "node $node" >> enable.timing
end
.endc
.end
