* ---------------------------------------------------------------------------
* ring_block_stand_in.spice   stand-in for cml_ring17 in the ring tests
* ---------------------------------------------------------------------------

.subckt cml_ring17 Y Y_N VB VCC VEE
xs1 s17_n s17 s1 s1_n VB VCC VEE cml_buf_x1
xs2 s1 s1_n s2 s2_n VB VCC VEE cml_buf_x1
xs3 s2 s2_n s3 s3_n VB VCC VEE cml_buf_x1
xs4 s3 s3_n s4 s4_n VB VCC VEE cml_buf_x1
xs5 s4 s4_n s5 s5_n VB VCC VEE cml_buf_x1
xs6 s5 s5_n s6 s6_n VB VCC VEE cml_buf_x1
xs7 s6 s6_n s7 s7_n VB VCC VEE cml_buf_x1
xs8 s7 s7_n s8 s8_n VB VCC VEE cml_buf_x1
xs9 s8 s8_n s9 s9_n VB VCC VEE cml_buf_x1
xs10 s9 s9_n s10 s10_n VB VCC VEE cml_buf_x1
xs11 s10 s10_n s11 s11_n VB VCC VEE cml_buf_x1
xs12 s11 s11_n s12 s12_n VB VCC VEE cml_buf_x1
xs13 s12 s12_n s13 s13_n VB VCC VEE cml_buf_x1
xs14 s13 s13_n s14 s14_n VB VCC VEE cml_buf_x1
xs15 s14 s14_n s15 s15_n VB VCC VEE cml_buf_x1
xs16 s15 s15_n s16 s16_n VB VCC VEE cml_buf_x1
xs17 s16 s16_n s17 s17_n VB VCC VEE cml_buf_x1
xobuf s17 s17_n Y Y_N VB VCC VEE cml_buf_x1
.ends

