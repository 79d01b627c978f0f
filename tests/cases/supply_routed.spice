* routed header only
* rtl sha256 a379903be777232865729a4ce92aa659ed9f3e37a46167503688be72e5866f8c

.subckt tdc_control_routed arm_start arm_stop beg_start beg_stop busy calgo clk clr_start
+ clr_stop cmp_start cmp_stop overflow pd rst_n sync_start sync_stop valid cal.1 cal.0 coarse.11
+ coarse.10 coarse.9 coarse.8 coarse.7 coarse.6 coarse.5 coarse.4 coarse.3 coarse.2 coarse.1
+ coarse.0 code.18 code.17 code.16 code.15 code.14 code.13 code.12 code.11 code.10 code.9 code.8
+ code.7 code.6 code.5 code.4 code.3 code.2 code.1 code.0 fine_start.7 fine_start.6 fine_start.5
+ fine_start.4 fine_start.3 fine_start.2 fine_start.1 fine_start.0 fine_stop.7 fine_stop.6
+ fine_stop.5 fine_stop.4 fine_stop.3 fine_stop.2 fine_stop.1 fine_stop.0 VDD VSS
x_0619_ net13 _0004_ VDD VSS sg13g2_inv_1
.ends
