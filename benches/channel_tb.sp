* one channel with its bias and power-down switches, both calibration ramps
* parameters: vdd, vddd, code; included by the stretch deck and the drift bench

.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_powerdown.spice
.include $ROOT/circuits/tdc_channel.spice
.include $ROOT/benches/channel_wiring.sp

.param period=10n code=28

* Truncation tolerance 1, as ngspice sets it for every deck with an XSPICE
* device, so the channel decks integrate like the whole circuit. At the
* default 7 the comparator's latch grew by up to e^3.6 in one accepted step
* and some runs stopped with a NaN solution while it latched.
* Current tolerance 0.1 nA, a twenty-fourth of reltol's share of i2 (2.4 nA),
* and 100 Gohm from every node to ground, 2.5 pA at c1's top. The shunt holds the
* inner nodes of off transistor stacks in the kit cells, which have almost no dc
* conductance at ss and -40 C. Without it the operating point of a mismatch
* sample at ss_cold failed.
.option trtol=1 abstol=1e-10 rshunt=1e11

* supplies and bias pin
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

* channel under test
xbias  vbp vbc vdda 0 tdc_bias
xpd    low vbc vbcs pdo vdda vddd 0 tdc_powerdown
xch    low clk low calgo sync clr pdo t0 t1 t2 t3 t4 t5 vbp vbc vbcs beg cmp vdda vddd 0 tdc_channel
xwire  xch.c1 xch.c2 xch.chg xch.chgb xch.rst1 xch.ramp xch.rampb xch.ckc xch.xint.xi1 xch.xint.si1 xch.xrs.sum
+ vbp vbc 0 tdc_channel_wiring
xcmpld cmpout cmp vddd 0 sg13g2_buf_2
xbegld begout beg vddd 0 sg13g2_buf_2

* clock rises at 2.5 ns + k period, so samples at k period fall in the reset half
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p {period/2-100p} {period})
rclk   clkin clkr 50
xbclk  clk clkr vddd 0 sg13g2_buf_4

* one-period residue ends at 62.5 ns, two-period residue at 932.5 ns; each ramp
* has room for a stretch factor of 72
vcalgo calgoin 0 pwl(0 0 45n 0 45.1n {vddd} 55n {vddd} 55.1n 0 905n 0 905.1n {vddd} 915n {vddd} 915.1n 0)
vsync  syncin 0 pwl(0 0 55n 0 55.1n {vddd} 840n {vddd} 840.1n 0 925n 0 925.1n {vddd} 2430n {vddd} 2430.1n 0)
vclr   clrin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 840n 0 840.1n {vddd} 900n {vddd} 900.1n 0)
xbcal  calgo calgoin vddd 0 sg13g2_buf_2
xbsync sync syncin vddd 0 sg13g2_buf_2
xbclr  clr clrin vddd 0 sg13g2_buf_2

* static pins: event and arm idle, power on, trim code from its parameter
* These pins only hold a level and no row reads their drive, so they take their
* levels straight from sources. The seven buffers cost 8 % of a run's cpu time.
vlow   low 0 0
vt0    t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1    t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2    t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3    t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4    t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt5    t5 0 {vddd*(floor(code/32)-2*floor(code/64))}
