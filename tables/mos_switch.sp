MOS switch on-resistance, gate capacitance and drain capacitance
.param lch=0.13u
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* NMOS
vgn gn 0 dc 0 ac 0
vdn dn 0 dc 0 ac 0
xn dn gn 0 0 sg13_lv_nmos w=10u l={lch} ng=4

* PMOS
vgp gp 0 dc 0 ac 0
vdp dp 0 dc 0 ac 0
xp dp gp 0 0 sg13_lv_pmos w=10u l={lch} ng=4

.control
save vgn#branch vdn#branch vgp#branch vdp#branch

* ON-RESISTANCE
alter vdn dc = 0.05
alter vdp dc = -0.05
foreach vgs 1.1 1.2 1.3
  alter vgn dc = $vgs
  alter vgp dc = -$vgs
  op
  let idn = -i(vdn)
  let idp = i(vdp)
  echo "ron nmos $vgs $&idn"
  echo "ron pmos $vgs $&idp"
  destroy all
end

* GATE CAPACITANCE ON AND OFF
alter vdn dc = 0
alter vdp dc = 0
alter vgn acmag = 1
alter vgp acmag = 1
foreach vgs 1.2 0
  alter vgn dc = $vgs
  alter vgp dc = -$vgs
  ac lin 1 1g 1g
  let cgn = -imag(i(vgn)) / (2 * pi * 1g)
  let cgp = -imag(i(vgp)) / (2 * pi * 1g)
  echo "cgg nmos $vgs $&cgn"
  echo "cgg pmos $vgs $&cgp"
  destroy all
end

* DRAIN CAPACITANCE WITH THE GATE GROUNDED
alter vgn acmag = 0
alter vgp acmag = 0
alter vdn acmag = 1
alter vdp acmag = 1
ac lin 1 1g 1g
let cdn = -imag(i(vdn)) / (2 * pi * 1g)
let cdp = -imag(i(vdp)) / (2 * pi * 1g)
echo "cdd nmos 0 $&cdn"
echo "cdd pmos 0 $&cdp"
.endc

.end
