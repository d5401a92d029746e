* Jewpa bench fixture
.include ../circuit/jewpa_tx.spice

* LO
.param tlo={1/915e6}
.param tedge=0.1n
.param lo_start=0
Vlo_ip SRC_IP 0 PULSE(0 {vdd} {lo_start} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_in SRC_IN 0 PULSE(0 {vdd} {lo_start+tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_qp SRC_QP 0 PULSE(0 {vdd} {lo_start+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlo_qn SRC_QN 0 PULSE(0 {vdd} {lo_start+3*tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_ip SRC_IP LO_IP 50
Rlo_in SRC_IN LO_IN 50
Rlo_qp SRC_QP LO_QP 50
Rlo_qn SRC_QN LO_QN 50

* CONTROL INPUTS
Rdev_i SRC_DI DEV_I 50
Rdev_q SRC_DQ DEV_Q 50
Rtx SRC_TX TX 50
Ren SRC_EN EN 50
Rtest SRC_TEST TEST 50

* LOADS
Rload RFOUT 0 50
Cpad RFOUT 0 0.3p
Rdet TDET 0 1meg
Cdet TDET 0 5p
Rref TREF 0 1meg
Cref TREF 0 5p

Xdut LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN TEST RFOUT TDET TREF VBAT VDRV VDD 0 jewpa_tx
