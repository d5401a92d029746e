rppd sheet resistance and cap_cmim capacitance per area
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* RESISTOR 1 X 10 UM
vr r 0 dc 0.1
xr r 0 0 rppd w=1u l=10u

* MIM 20 X 20 UM
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=20u l=20u

.control
save vr#branch vc#branch
op
let resistance = -0.1 / i(vr)
echo "rppd $&resistance"
ac lin 1 1meg 1meg
let capacitance = -imag(i(vc)) / (2 * pi * 1meg)
echo "cap_cmim $&capacitance"
.endc

.end
