.subckt sg13g2_buf_8 X A VDD VSS
.ends
.subckt sg13g2_buf_1 A X VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
