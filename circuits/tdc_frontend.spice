* channel front end: event, calibration and end flip-flops and switch drivers
.subckt tdc_frontend EVT CLK ARM CALGO SYNC CLR PD CMP BEG CHG CHGB RST1 RAMP RAMPB CKC VDD VSS

xclr   rstn CLR PD VDD VSS sg13g2_nor2_1

* three flip-flops; event and end time the residue
xfev   evq evqn EVT ARM rstn VDD VSS sg13g2_dfrbp_1
* calgo lasts one period, so the calibration flip-flop holds itself until cleared
xcalh  calhold CALGO calq VDD VSS sg13g2_or2_1
xfcal  calq calqn CLK calhold rstn VDD VSS sg13g2_dfrbp_1
xfend  endq endqn CLK SYNC rstn VDD VSS sg13g2_dfrbp_1

* residue begins on the event or the calibration edge
xbeg   begn evq calq VDD VSS sg13g2_nor2_1
xbegi  BEG begn VDD VSS sg13g2_inv_1
xrst1  RST1 BEG VDD VSS sg13g2_inv_1

* i1 into c1 from begin to end
xchgb  CHGB BEG endqn VDD VSS sg13g2_nand2_1
xchg   CHG CHGB VDD VSS sg13g2_inv_1

* i2 into c2 after the end edge, c2 reset before it
xramp  RAMP endq VDD VSS sg13g2_buf_1
xrampb RAMPB endqn VDD VSS sg13g2_buf_1

* comparator clock from the end edge until the comparator trips
* Its output latch holds the decision while RAMP is high, so the clock can stop
* there. An evaluation cut short by the trip has already been decided.
xcmpn  cmpn CMP VDD VSS sg13g2_inv_1
xckc   CKC CLK endq cmpn VDD VSS sg13g2_and3_1

.ends tdc_frontend
