.include lo_buffer.spice
.include dev_buffer.spice
.include xor_rf.spice
.include setreset_latch.spice
.include pa_driver.spice
.include pa_core.spice
.include pa_bias.spice
.include detector.spice
.include decoupling.spice

.subckt jewpa_tx LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN TEST RFOUT TDET TREF VBAT VDRV VDD VSS

* LO BUFFERS
Xbuf_ip LO_IP EN LINE_IP VDD VSS lo_buffer
Xbuf_in LO_IN EN LINE_IN VDD VSS lo_buffer
Xbuf_qp LO_QP EN LINE_QP VDD VSS lo_buffer
Xbuf_qn LO_QN EN LINE_QN VDD VSS lo_buffer

* DEVIATION
Xdev DEV_I DEV_Q TX DI DIB DQP DQPB VDD VSS dev_buffer

* MIXER
* Each XOR inverts its own line or, with the deviation bit high, the complementary one.
Xxor_a LINE_IP LINE_IN DI DIB A VDD VSS xor_rf
Xxor_ab LINE_IN LINE_IP DI DIB AB VDD VSS xor_rf
Xxor_b LINE_QP LINE_QN DQP DQPB B VDD VSS xor_rf
Xxor_bb LINE_QN LINE_QP DQP DQPB BB VDD VSS xor_rf
Xlatch A BB AB B Y VDD VSS setreset_latch

* OUTPUT STAGE
Xdrv Y EN NPRE PPRE VDRV VSS pa_driver
Xbias VCASN VCASP VCLAMP VBAT VSS pa_bias
Xcore NPRE PPRE EN VCASN VCASP VCLAMP RFOUT VBAT VDRV VSS pa_core

* TEST AND SUPPLIES
Xdet RFOUT TEST TDET TREF VDD VSS detector
Xdec VBAT VDRV VDD VSS decoupling

* WIRES
Cw_line_ip LINE_IP VSS 10f
Cw_line_in LINE_IN VSS 10f
Cw_line_qp LINE_QP VSS 10f
Cw_line_qn LINE_QN VSS 10f
Cw_a A VSS 5f
Cw_ab AB VSS 5f
Cw_b B VSS 5f
Cw_bb BB VSS 5f
Cw_y Y VSS 10f
Cw_en EN VSS 20f
Cw_rfout RFOUT VSS 50f
.ends jewpa_tx
