.include lo_buffer.spice
.include dev_buffer.spice
.include xor_rf.spice
.include setreset_latch.spice

.subckt modulator LO_IP LO_IN LO_QP LO_QN DEV_I DEV_Q TX EN Y VDD VSS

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
.ends modulator
