* whole macro: analog core as transistors, tdc_control in d_cosim
* The including deck sets vdd, vddd and tstop, ties the trim pins ts0..ts5 and
* tp0..tp5 to high or low, drives the pin sources startsrc, stopsrc, rst_nsrc,
* pdsrc, cal1src and cal0src, and links the compiled logic as ./logic.vvp.

.include ../circuits/tdc_core.spice

* supplies and bias pin
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  ibias 0 10u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock, rising at 2.5 ns + k 10 ns
vclk   clksrc 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk   clksrc clkin 50
xbclk  clk clkin vddd 0 sg13g2_buf_4

* input pins into the core through kit buffers
rstart startsrc startin 50
xbstart start startin vddd 0 sg13g2_buf_2
rstop  stopsrc stopin 50
xbstop stop stopin vddd 0 sg13g2_buf_2
rpd    pdsrc pdin 50
xbpd   pd pdin vddd 0 sg13g2_buf_2

* trim register levels
* The including deck ties each trim pin to one of them. They are sources, not
* kit buffers, because a static cell costs as much at every time point as a
* switching one.
vhigh  high 0 {vddd}
vlow   low 0 0

* analog core
xcore  start stop clk gclk ibias pd arm_start arm_stop calgo sync_start sync_stop clr_start clr_stop
+ ts0 ts1 ts2 ts3 ts4 ts5 tp0 tp1 tp2 tp3 tp4 tp5 beg_start beg_stop cmp_start cmp_stop vdda vddd 0 tdc_core

* wiring inside each drawn channel
.include core_wiring.sp

* logic
* Every bridge into the logic switches at mid-supply with no unknown band,
* because Icarus sees 0 to x and x to 1 as two rising edges.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model to_pins dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p)
.model to_record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=10p

* The logic takes the core's gated clock. RST_N and CAL reach only the logic, so
* they are bridged from their sources.
abridge [gclk rst_nsrc pd cal1src cal0src beg_start beg_stop cmp_start cmp_stop]
+ [d_clk d_rst_n d_pd d_cal1 d_cal0 d_beg_start d_beg_stop d_cmp_start d_cmp_stop] to_logic
alogic [d_clk d_rst_n d_pd d_cal1 d_cal0 d_beg_start d_beg_stop d_cmp_start d_cmp_stop]
+ [d_arm_start d_arm_stop d_calgo d_sync_start d_sync_stop d_clr_start d_clr_stop
+ d_valid d_busy d_overflow d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0 d_fp7 d_fp6 d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0
+ d_k18 d_k17 d_k16 d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] logic

* logic outputs to the core through kit buffers
adrive [d_arm_start d_arm_stop d_calgo d_sync_start d_sync_stop d_clr_start d_clr_stop]
+ [l_arm_start l_arm_stop l_calgo l_sync_start l_sync_stop l_clr_start l_clr_stop] to_pins
xbarms arm_start l_arm_start vddd 0 sg13g2_buf_2
xbarmp arm_stop l_arm_stop vddd 0 sg13g2_buf_2
xbcalg calgo l_calgo vddd 0 sg13g2_buf_2
xbsyns sync_start l_sync_start vddd 0 sg13g2_buf_2
xbsynp sync_stop l_sync_stop vddd 0 sg13g2_buf_2
xbclrs clr_start l_clr_start vddd 0 sg13g2_buf_2
xbclrp clr_stop l_clr_stop vddd 0 sg13g2_buf_2

* result word, recorded only
arecord [d_valid d_busy d_overflow d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0 d_fp7 d_fp6 d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0]
+ [o_valid o_busy o_overflow o_c11 o_c10 o_c9 o_c8 o_c7 o_c6 o_c5 o_c4 o_c3 o_c2 o_c1 o_c0
+ o_fs7 o_fs6 o_fs5 o_fs4 o_fs3 o_fs2 o_fs1 o_fs0 o_fp7 o_fp6 o_fp5 o_fp4 o_fp3 o_fp2 o_fp1 o_fp0] to_record

* record, one point every 5 ns
.save v(o_valid) v(o_busy) v(o_overflow) v(o_c11) v(o_c10) v(o_c9) v(o_c8) v(o_c7) v(o_c6) v(o_c5)
+ v(o_c4) v(o_c3) v(o_c2) v(o_c1) v(o_c0) v(o_fs7) v(o_fs6) v(o_fs5) v(o_fs4) v(o_fs3) v(o_fs2)
+ v(o_fs1) v(o_fs0) v(o_fp7) v(o_fp6) v(o_fp5) v(o_fp4) v(o_fp3) v(o_fp2) v(o_fp1) v(o_fp0)
+ v(xcore.xstart.c1) v(xcore.xstart.c2) v(xcore.xstop.c1) v(xcore.xstop.c2) v(xcore.xstart.ramp)
+ v(xcore.xstop.ramp) v(xcore.xstart.xrs.n5) v(ibias) v(start) v(stop) v(pd)
.csparam tstop={tstop}
* 100 Gohm from every node to ground, as in the channel decks: 2 pA at C1's top.
* Without it the conversion bench's wake run at ss_cold stopped with timestep too
* small at 1.8325 us, and with it the same deck ran to its end.
.option rshunt=1e11
.tran 5n {tstop}

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
* With any XSPICE device in the deck ngspice lowers trtol from 7 to 1 for the
* whole circuit. Leave it there (no xtrtol): at 2 the conversion bench at tt
* took 15 % less CPU, but a one-period calibration counted one more and K from
* the counts moved by 0.57 % (63.270 against 63.635), and at 7 a count fell by 5.
run
let reached = time[length(time) - 1]
if reached < tstop * (1 - 1e-6)
  echo error: transient stopped at $&reached s
  quit 1
end
linearize v(o_valid) v(o_busy) v(o_overflow) v(o_c11) v(o_c10) v(o_c9) v(o_c8) v(o_c7) v(o_c6)
+ v(o_c5) v(o_c4) v(o_c3) v(o_c2) v(o_c1) v(o_c0) v(o_fs7) v(o_fs6) v(o_fs5) v(o_fs4) v(o_fs3)
+ v(o_fs2) v(o_fs1) v(o_fs0) v(o_fp7) v(o_fp6) v(o_fp5) v(o_fp4) v(o_fp3) v(o_fp2) v(o_fp1) v(o_fp0)
+ v(xcore.xstart.c1) v(xcore.xstart.c2) v(xcore.xstop.c1) v(xcore.xstop.c2) v(xcore.xstart.ramp)
+ v(xcore.xstop.ramp) v(xcore.xstart.xrs.n5) v(ibias) v(start) v(stop) v(pd)
wrdata record.txt v(o_valid) v(o_busy) v(o_overflow) v(o_c11) v(o_c10) v(o_c9) v(o_c8) v(o_c7)
+ v(o_c6) v(o_c5) v(o_c4) v(o_c3) v(o_c2) v(o_c1) v(o_c0) v(o_fs7) v(o_fs6) v(o_fs5) v(o_fs4)
+ v(o_fs3) v(o_fs2) v(o_fs1) v(o_fs0) v(o_fp7) v(o_fp6) v(o_fp5) v(o_fp4) v(o_fp3) v(o_fp2) v(o_fp1)
+ v(o_fp0) v(xcore.xstart.c1) v(xcore.xstart.c2) v(xcore.xstop.c1) v(xcore.xstop.c2)
+ v(xcore.xstart.ramp) v(xcore.xstop.ramp) v(xcore.xstart.xrs.n5) v(ibias) v(start) v(stop) v(pd)
.endc
