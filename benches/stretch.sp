stretch: stretch factor of one channel at the default trim code, from its c2 ramps
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_powerdown.spice
.include $ROOT/circuits/tdc_channel.spice

.param vdd=1.2 vddd=1.2 period=10n

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  ibias 0 10u
ribias ibias 0 10meg

xbias  ibias vbp vbc vdda 0 tdc_bias
xpd    pd vbc vbcs vdda 0 tdc_powerdown
xch    evt clk arm calgo sync clr pd t0 t1 t2 t3 t4 t5 vbp vbcs beg cmp vdda vddd 0 tdc_channel
xcmpld cmpout cmp vddd 0 sg13g2_buf_2
xbegld begout beg vddd 0 sg13g2_buf_2

* clock rises at 2.5 ns + k period, so samples at k period fall in the reset half
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p {period/2-100p} {period})
rclk   clkin clkr 50
xbclk  clk clkr vddd 0 sg13g2_buf_4

* calibration pulses of one period (end edge 62.5 ns) and two (end edge 1072.5 ns)
vcalgo calgoin 0 pwl(0 0 45n 0 45.1n {vddd} 55n {vddd} 55.1n 0 1045n 0 1045.1n {vddd} 1055n {vddd} 1055.1n 0)
vsync  syncin 0 pwl(0 0 55n 0 55.1n {vddd} 900n {vddd} 900.1n 0 1065n 0 1065.1n {vddd} 2300n {vddd} 2300.1n 0)
vclr   clrin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 920n 0 920.1n {vddd} 1000n {vddd} 1000.1n 0)
xbcal  calgo calgoin vddd 0 sg13g2_buf_2
xbsync sync syncin vddd 0 sg13g2_buf_2
xbclr  clr clrin vddd 0 sg13g2_buf_2

* event input idle, power on, default code 28
xbevt  evt 0 vddd 0 sg13g2_buf_2
xbarm  arm 0 vddd 0 sg13g2_buf_2
xbpd   pd 0 vddd 0 sg13g2_buf_2
xbt0   t0 0 vddd 0 sg13g2_buf_2
xbt1   t1 0 vddd 0 sg13g2_buf_2
xbt2   t2 vddd vddd 0 sg13g2_buf_2
xbt3   t3 vddd vddd 0 sg13g2_buf_2
xbt4   t4 vddd vddd 0 sg13g2_buf_2
xbt5   t5 0 vddd 0 sg13g2_buf_2

.tran 10n 2400n
.meas tran v1_one_period find v(xch.c1) at=500n
.meas tran v1_two_periods find v(xch.c1) at=1500n
.meas tran trip_one_period when v(cmp)='vddd/2' rise=1 from=62.5n to=1000n
.meas tran trip_two_periods when v(cmp)='vddd/2' rise=1 from=1072.5n to=2400n

.control
run

* c2 - c1 once a period, in the comparator's reset half
linearize v(xch.c2) v(xch.c1)
let diff = v(xch.c2) - v(xch.c1)
meas tran cross_one_period when diff=0 rise=1 from=70n to=1000n
meas tran cross_two_periods when diff=0 rise=1 from=1080n to=2400n
let factor = ((cross_two_periods - 1072.5e-9) - (cross_one_period - 62.5e-9)) / 10e-9
print factor
.endc
.end
