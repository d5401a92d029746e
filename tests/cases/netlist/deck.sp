* Netlist reader case: two inverters under Xdut
.lib /kit/models/cornerMOSlv.lib mos_tt
.include cells.spice
.param vdd=1.2

.subckt pair IN OUT VDD VSS
Xfirst IN MID VDD VSS inverter
* the second inverter's line is continued, with a comment between
Xsecond MID
* a comment
+ OUT VDD VSS inverter
XRload OUT VSS VSS rppd w=0.5u l=10u
Cwire MID VSS 2f ; wire load
.ends pair

Vdd VDD 0 {vdd}
Vin A 0 PULSE(0 {vdd} 1n 0.1n 0.1n 2n 4n)
XMbench Y A 0 0 sg13_lv_nmos w=1u l=0.13u
Xdut A Y VDD 0 pair

.control
tran 10p 10n
+ this line is inside the control block and never read
.endc
.end
