.include modulator.spice
.include pa_driver.spice
.include pa_core.spice
.include pa_bias.spice
.include detector.spice
.include decoupling.spice

.subckt jewpa_tx LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN TEST RFOUT TDET TREF VBAT VDRV VDD VSS

* MODULATOR
Xmod LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN Y VDD VSS modulator

* OUTPUT STAGE
Xdrv Y EN NPRE PPRE VDRV VSS pa_driver
Xbias VCASN VCASP VCLAMP VBAT VSS pa_bias
Xcore NPRE PPRE VCASN VCASP VCLAMP RFOUT VBAT VDRV VSS pa_core

* TEST AND SUPPLIES
Xdet RFOUT TEST TDET TREF VDD VSS detector
Xdec VBAT VDRV VDD VSS decoupling

* WIRES
Cw_en EN VSS 20f
Cw_rfout RFOUT VSS 50f
.ends jewpa_tx
