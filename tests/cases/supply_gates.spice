* gate-level header only

.SUBCKT tdc_control_gates clk rst_n pd cal.1 cal.0 beg_start beg_stop cmp_start cmp_stop
+ arm_start arm_stop calgo sync_start sync_stop clr_start clr_stop valid
+ busy overflow coarse.11 coarse.10 coarse.9 coarse.8 coarse.7 coarse.6
+ coarse.5 coarse.4 coarse.3 coarse.2 coarse.1 coarse.0 fine_start.7
+ fine_start.6 fine_start.5 fine_start.4 fine_start.3 fine_start.2
+ fine_start.1 fine_start.0 fine_stop.7 fine_stop.6 fine_stop.5
+ fine_stop.4 fine_stop.3 fine_stop.2 fine_stop.1 fine_stop.0 code.18
+ code.17 code.16 code.15 code.14 code.13 code.12 code.11 code.10 code.9
+ code.8 code.7 code.6 code.5 code.4 code.3 code.2 code.1 code.0 VDD VSS
X0 _0614_ VDD VSS sg13g2_tiehi
.ENDS tdc_control_gates
