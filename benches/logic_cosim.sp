tdc_control in d_cosim behind kit clock and event buffers

* Run from build/cosim, which holds the .spiceinit with the kit OSDI models and the
* path below. ngspice lowers the case of sim_args, so the path stays lower case.

.param vddd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vddd}

* clock and events
vclk clk_source 0 pulse(0 {vddd} 0 100p 100p 4.9n 10n)
vstart start_source 0 pulse(0 {vddd} 305n 100p 100p 40n 10u)
vstop stop_source 0 pulse(0 {vddd} 1035n 100p 100p 40n 10u)
rclk clk_source clk_in 100
rstart start_source start_in 100
rstop stop_source stop_in 100
xclk clk clk_in vdd 0 sg13g2_buf_2
xstart start start_in vdd 0 sg13g2_buf_2
xstop stop stop_in vdd 0 sg13g2_buf_2

* Static controls. The cal pair asks for one-period calibration before the events
* only when d_cosim maps the first bit of a vector to its MSB.
vrst rst_n 0 pwl(0 0 23n 0 23.1n {vddd})
vpd pd 0 0
vcal1 cal1 0 0
vcal0 cal0 0 pwl(0 {vddd} 150n {vddd} 150.1n 0)
vcmp cmp 0 {vddd}

.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p)
.model logic d_cosim simulation="ivlng" sim_args=["../rtl/tdc_control.vvp"] delay=10p

abridge [clk rst_n pd cal1 cal0 start stop cmp cmp]
+ [d_clk d_rst_n d_pd d_cal1 d_cal0 d_start d_stop d_cmp_start d_cmp_stop] to_logic

* Port order follows the module. Each vector is listed MSB first, which is the
* order d_cosim uses with Icarus.
alogic [d_clk d_rst_n d_pd d_cal1 d_cal0 d_start d_stop d_cmp_start d_cmp_stop]
+ [arm_start arm_stop calgo sync_start sync_stop clr_start clr_stop valid busy overflow
+  c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+  fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+  fp7 fp6 fp5 fp4 fp3 fp2 fp1 fp0
+  k18 k17 k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] logic

adac [calgo valid c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [a_calgo a_valid a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] to_analog

.control
set num_threads=1
let expected = 73
tran 10p 1200n

* calibration phase
meas tran calgo_rise when v(a_calgo)=0.5 rise=1
meas tran calgo_fall when v(a_calgo)=0.5 fall=1
meas tran cal_valid find v(a_valid) at=290n

* conversion
let last = length(time) - 1
let coarse = v(a0)[last] + 2*v(a1)[last] + 4*v(a2)[last] + 8*v(a3)[last]
+ + 16*v(a4)[last] + 32*v(a5)[last] + 64*v(a6)[last] + 128*v(a7)[last]
+ + 256*v(a8)[last] + 512*v(a9)[last] + 1024*v(a10)[last] - 2048*v(a11)[last]
let end_valid = v(a_valid)[last]
let calgo_width = (calgo_fall - calgo_rise) * 1e9
echo "calgo width = $&calgo_width ns"
echo "coarse = $&coarse"
echo "valid after calibration = $&cal_valid, after conversion = $&end_valid"

let ok = 1
if abs(calgo_width - 10) > 0.1
  let ok = 0
end
if cal_valid < 0.99
  let ok = 0
end
if coarse <> expected
  let ok = 0
end
if end_valid < 0.99
  let ok = 0
end
if ok = 1
  echo "logic_cosim: pass"
else
  echo "logic_cosim: fail (coarse $&expected, one calibration and valid expected)"
end
.endc

.end
