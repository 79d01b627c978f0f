* power-down: the channel clock stops and the front ends hold their capacitors reset
.subckt tdc_powerdown PD CLK CLKG VDD VSS

* The sources keep running into their dumps through power-down. Cutting I1 at
* its cascode drops its 8 um source into triode, and the channel charge it gives
* back on wake-up pulls VBP 60 mV off level for about 0.7 us.
xinv   pdb PD VDD VSS sg13g2_inv_1
* drives the clock pins of both front ends
xgate  CLKG CLK pdb VDD VSS sg13g2_and2_2

.ends tdc_powerdown
