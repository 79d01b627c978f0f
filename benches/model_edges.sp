model_edges: switching delays of one channel's front end, an event residue and a calibration start
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_powerdown.spice
.include $ROOT/circuits/tdc_channel.spice
.include $ROOT/benches/channel_wiring.sp

.param code=28
.option trtol=1 abstol=1e-10 rshunt=1e11

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

xbias  vbp vbc vdda 0 tdc_bias
xpd    low vbc vbcs pdo vdda vddd 0 tdc_powerdown
xch    evt clk arm calgo sync clr pdo t0 t1 t2 t3 t4 t5 vbp vbc vbcs beg cmp vdda vddd 0 tdc_channel
xwire  xch.c1 xch.c2 xch.chg xch.chgb xch.rst1 xch.ramp xch.rampb xch.ckc xch.xint.xi1 xch.xint.si1 xch.xrs.sum
+ vbp vbc 0 tdc_channel_wiring
xcmpld cmpout cmp vddd 0 sg13g2_buf_2
xbegld begout beg vddd 0 sg13g2_buf_2

* clock rising at 2.5 ns + k period
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk   clkin clkr 50
xbclk  clk clkr vddd 0 sg13g2_buf_4

* event at 33 ns, end edge at 52.5 ns; clear; calibration edge at 92.5 ns, end edge at 102.5 ns
vevt   evtin 0 pwl(0 0 33n 0 33.1n {vddd} 43n {vddd} 43.1n 0)
varm   armin 0 pwl(0 0 25n 0 25.1n {vddd} 60n {vddd} 60.1n 0)
vsync  syncin 0 pwl(0 0 45n 0 45.1n {vddd} 70n {vddd} 70.1n 0 95n 0 95.1n {vddd})
vclr   clrin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 70n 0 70.1n {vddd} 80n {vddd} 80.1n 0)
vcalgo calgoin 0 pwl(0 0 85n 0 85.1n {vddd} 95n {vddd} 95.1n 0)
xbevt  evt evtin vddd 0 sg13g2_buf_2
xbarm  arm armin vddd 0 sg13g2_buf_2
xbsync sync syncin vddd 0 sg13g2_buf_2
xbclr  clr clrin vddd 0 sg13g2_buf_2
xbcal  calgo calgoin vddd 0 sg13g2_buf_2

vlow   low 0 0
vt0    t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1    t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2    t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3    t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4    t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt5    t5 0 {vddd*(floor(code/32)-2*floor(code/64))}

.tran 50p 115n

.control
set num_threads=1
run
let reached = time[length(time) - 1]
if reached < 114.9e-9
  echo model_edges: transient stopped at $&reached s
  quit 1
end

* delays in ns from the event or the clock edge, at mid-supply
let half = @vddd[dc] / 2
meas tran event_at when v(evt)=half rise=1
meas tran end_edge when v(clk)=half rise=6
meas tran cal_edge when v(clk)=half rise=10
meas tran charge_on when v(xch.chgb)=half fall=1
meas tran charge_off when v(xch.chgb)=half rise=1
meas tran ramp_on when v(xch.ramp)=half rise=1
meas tran sample_on when v(xch.ckc)=half rise=1
meas tran cal_on when v(xch.chgb)=half fall=2
let event_delay = 1e9 * (charge_on - event_at)
let end_delay = 1e9 * (charge_off - end_edge)
let ramp_delay = 1e9 * (ramp_on - end_edge)
let sample_delay = 1e9 * (sample_on - end_edge)
let cal_delay = 1e9 * (cal_on - cal_edge)
print event_delay end_delay ramp_delay sample_delay cal_delay

* c1 held after each residue, in the comparator's reset half
meas tran c1_event find v(xch.c1) at=60n
meas tran c1_cal find v(xch.c1) at=110n
let event_v1 = c1_event
let cal_v1 = c1_cal
let event_residue = 1e9 * (end_edge - event_at)
print event_v1 cal_v1 event_residue
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
