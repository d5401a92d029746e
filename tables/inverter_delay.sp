Inverter propagation delay and output slew against fanout
.param vsupply=1.2 fanout=4 wn=1u wp=2u
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* A load of k inverters is one inverter of k fingers, which has the same gate load
.subckt inverter in out vdd vss fingers=1
xp out in vdd vdd sg13_lv_pmos w={fingers*wp} l=0.13u ng={fingers}
xn out in vss vss sg13_lv_nmos w={fingers*wn} l=0.13u ng={fingers}
.ends

* SUPPLY AND INPUT
vdd vdd 0 dc {vsupply}
vin in 0 pulse(0 {vsupply} 0.2n 20p 20p 1.5n 3n)

* CHAIN
xshaper in a vdd 0 inverter
xdriver a b vdd 0 inverter
xdut b y vdd 0 inverter
xload y z vdd 0 inverter fingers={fanout}

* The stages ahead drive the same fanout, so the measured stage sees a real FO-N edge
.if (fanout > 1)
xshaper_load a za vdd 0 inverter fingers={fanout-1}
xdriver_load b zb vdd 0 inverter fingers={fanout-1}
.endif

.meas tran tpd_fall trig v(b) val={vsupply/2} rise=1 targ v(y) val={vsupply/2} fall=1
.meas tran tpd_rise trig v(b) val={vsupply/2} fall=1 targ v(y) val={vsupply/2} rise=1
.meas tran slew_fall trig v(y) val={0.9*vsupply} fall=1 targ v(y) val={0.1*vsupply} fall=1
.meas tran slew_rise trig v(y) val={0.1*vsupply} rise=1 targ v(y) val={0.9*vsupply} rise=1

.save v(b) v(y)
.tran 0.5p 3.2n 0 0.5p

.end
