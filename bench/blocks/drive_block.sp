driver chains and output stage block bench

* CORNER
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=3e-4
.param vdd=1.2
.param vbat=1.5

.include ../../circuit/pa_driver.spice
.include ../../circuit/pa_core.spice
.include ../../circuit/pa_bias.spice
.include ../../circuit/decoupling.spice

* TIMING
* Times in LO periods. The window starts 16 periods after EN, as in the transmit bench.
.param tlo={1/915e6}
.param duty=0.5
.param y_edge=40p
.param en_periods=4
.param start_periods=20
.param stop_periods=40
.param tstep=20p

* SUPPLIES
Vrail RAIL 0 {vdd}
Rrail RAIL RAILR 5
Vmeter_vdrv RAILR VDRV 0
Vmeter_vdd RAILR VDD 0
Vcell CELL 0 {vbat}
Rcell CELL CELLR 2
Vmeter_vbat CELLR VBAT 0

* LATCH OUTPUT
* 500 ohm is the latch output's own resistance. Y crosses VDD/2 high for exactly duty*tlo.
Vy SRC_Y 0 PULSE(0 {vdd} {tlo/4} {y_edge} {y_edge} {duty*tlo-y_edge} {tlo})
Ry SRC_Y Y 500
Cw_y Y 0 10f

* ENABLE
Ven SRC_EN 0 PWL(0 0 {en_periods*tlo} 0 {en_periods*tlo+0.2n} {vdd})
Ren SRC_EN EN 50
Cw_en EN 0 20f

Xdrv Y EN NPRE PPRE VDRV 0 pa_driver
Xbias VCASN VCASP VCLAMP VBAT 0 pa_bias
Xcore NPRE PPRE VCASN VCASP VCLAMP RFOUT VBAT VDRV 0 pa_core
Xdec VBAT VDRV VDD 0 decoupling

* PAD
Rload RFOUT 0 50
Cpad RFOUT 0 0.3p
Cw_rfout RFOUT 0 50f

.save v(y) v(rfout) v(vdrv) v(vbat) v(xcore.ngate) v(xcore.pdrv) v(xcore.pgate) v(xcore.drain)
+ i(vmeter_vbat) i(vmeter_vdrv)
.csparam tlo={tlo}
.csparam tstep={tstep}
.csparam start_periods={start_periods}
.csparam stop_periods={stop_periods}
.csparam en_periods={en_periods}
.csparam rail_volts={vdd}
.csparam cell_volts={vbat}

.control
let tsim = stop_periods*tlo + 0.2e-9
tran $&tstep $&tsim

* PAD HARMONICS
let t_start = start_periods*tlo
let t_stop = stop_periods*tlo
let span = t_stop - t_start
let omega = 2*pi/tlo
let pad = v(rfout)
foreach k 1 2 3
  let re_$k = pad*cos($k*omega*time)
  let im_$k = pad*sin($k*omega*time)
  meas tran int_re_$k integ re_$k from=$&t_start to=$&t_stop
  meas tran int_im_$k integ im_$k from=$&t_start to=$&t_stop
  let amp_$k = 2/span*sqrt(int_re_$k^2 + int_im_$k^2)
end
let power_dbm = 10*log10(amp_1^2/100/1e-3)
let harmonic2_dbc = 20*log10(amp_2/amp_1)
let harmonic3_dbc = 20*log10(amp_3/amp_1)

* CURRENTS AND EFFICIENCY
meas tran vbat_avg avg i(vmeter_vbat) from=$&t_start to=$&t_stop
meas tran vdrv_avg avg i(vmeter_vdrv) from=$&t_start to=$&t_stop
let current_vbat_ma = 1e3*vbat_avg
let current_vdrv_ma = 1e3*vdrv_avg
let efficiency_pct = 100*(amp_1^2/100)/(cell_volts*current_vbat_ma + rail_volts*current_vdrv_ma)*1e3

* DRAIN HIGH TIME
* Taken at the drain's own mean, in one period late in the window.
meas tran drain_mean avg v(xcore.drain) from=$&t_start to=$&t_stop
let t_probe = (stop_periods - 2)*tlo
meas tran drain_rise when v(xcore.drain)=drain_mean rise=1 td=$&t_probe
meas tran drain_fall when v(xcore.drain)=drain_mean fall=1 td=$&drain_rise
let drain_high_pct = 100*(drain_fall - drain_rise)/tlo

* CHAIN DELAYS
* From Y at VDD/2 to each last-driver output at VDRV/2 and to MP1's gate at its mid-swing.
let y_half = rail_volts/2
meas tran pgate_max max v(xcore.pgate) from=$&t_start to=$&t_stop
meas tran pgate_min min v(xcore.pgate) from=$&t_start to=$&t_stop
let pgate_mid = (pgate_max + pgate_min)/2
meas tran y_rise when v(y)=y_half rise=1 td=$&t_probe
meas tran y_fall when v(y)=y_half fall=1 td=$&y_rise
meas tran ngate_fall when v(xcore.ngate)=y_half fall=1 td=$&y_rise
meas tran ngate_rise when v(xcore.ngate)=y_half rise=1 td=$&y_fall
meas tran pdrv_fall when v(xcore.pdrv)=y_half fall=1 td=$&y_rise
meas tran pdrv_rise when v(xcore.pdrv)=y_half rise=1 td=$&y_fall
meas tran pgate_fall when v(xcore.pgate)=pgate_mid fall=1 td=$&y_rise
meas tran pgate_rise when v(xcore.pgate)=pgate_mid rise=1 td=$&y_fall
let p_on_ps = 1e12*(pgate_fall - y_rise)
let p_off_ps = 1e12*(pgate_rise - y_fall)
let n_on_ps = 1e12*(ngate_rise - y_fall)
let n_off_ps = 1e12*(ngate_fall - y_rise)
let pdrv_fall_ps = 1e12*(pdrv_fall - y_rise)
let ngate_rise_ps = 1e12*(ngate_rise - y_fall)

* GATE OVERSHOOT
* MN1's gate above the rail, over the whole run from EN on.
let t_en = en_periods*tlo
let ngate_over = v(xcore.ngate) - v(vdrv)
meas tran ngate_over_max max ngate_over from=$&t_en to=$&t_stop
meas tran ngate_peak max v(xcore.ngate) from=$&t_en to=$&t_stop
let ngate_over_mv = 1e3*ngate_over_max

echo "power_dbm = $&power_dbm"
echo "harmonic2_dbc = $&harmonic2_dbc"
echo "harmonic3_dbc = $&harmonic3_dbc"
echo "current_vbat_ma = $&current_vbat_ma"
echo "current_vdrv_ma = $&current_vdrv_ma"
echo "efficiency_pct = $&efficiency_pct"
echo "drain_high_pct = $&drain_high_pct"
echo "p_on_ps = $&p_on_ps"
echo "n_on_ps = $&n_on_ps"
echo "p_off_ps = $&p_off_ps"
echo "n_off_ps = $&n_off_ps"
echo "pdrv_fall_ps = $&pdrv_fall_ps"
echo "ngate_rise_ps = $&ngate_rise_ps"
echo "ngate_over_mv = $&ngate_over_mv"
echo "ngate_peak = $&ngate_peak"
.endc

.end
