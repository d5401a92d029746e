MOS gm/ID, current density and transit frequency against gate voltage
.param lch=0.13u
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* NMOS
vgn gn 0 dc 0 ac 1
vdn dn 0 dc 0.6
xn dn gn 0 0 sg13_lv_nmos w=10u l={lch} ng=4

* PMOS
vgp gp 0 dc 0 ac 1
vdp dp 0 dc -0.6
xp dp gp 0 0 sg13_lv_pmos w=10u l={lch} ng=4

.control
save vgn#branch vdn#branch vgp#branch vdp#branch
set step = 0
repeat 53
  let vgs = $step * 0.025

* CURRENTS 1 MV EITHER SIDE
  let upper = vgs + 0.001
  alter vgn dc = $&upper
  alter vgp dc = -$&upper
  op
  set nmos_upper = "$&vdn#branch"
  set pmos_upper = "$&vdp#branch"
  destroy all
  let lower = vgs - 0.001
  alter vgn dc = $&lower
  alter vgp dc = -$&lower
  op
  set nmos_lower = "$&vdn#branch"
  set pmos_lower = "$&vdp#branch"
  destroy all

* BIAS POINT
  alter vgn dc = $&vgs
  alter vgp dc = -$&vgs
  op
  let idn = -i(vdn)
  let idp = i(vdp)
  let gmn = @n.xn.nsg13_lv_nmos[gm]
  let gmp = @n.xp.nsg13_lv_pmos[gm]
  let slopen = ($nmos_lower - $nmos_upper) / 0.002
  let slopep = ($pmos_upper - $pmos_lower) / 0.002
  set nmos = "$&vgs $&idn $&gmn $&slopen"
  set pmos = "$&vgs $&idp $&gmp $&slopep"

* GATE CAPACITANCE
  ac lin 1 1g 1g
  let cgn = -imag(i(vgn)) / (2 * pi * 1g)
  let cgp = -imag(i(vgp)) / (2 * pi * 1g)

  echo "gmid nmos $nmos $&cgn"
  echo "gmid pmos $pmos $&cgp"
  destroy all
  let next = $step + 1
  set step = "$&next"
end
.endc

.end
