model_comparator: comparator delay at half a ramp step of overdrive
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_comparator.spice

.option trtol=1 abstol=1e-10 rshunt=1e11

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* source gate line for the preamplifier's tails
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p
xbias  vbp vbc vdda 0 tdc_bias

* clock rising at 2.5 ns + k period through a kit buffer
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk   clkin clkr 50
xbclk  ck clkr vddd 0 sg13g2_buf_2

* c2 rising 1.76 mV a period, the ramp's step at tt, across c1 at 57.5 ns, half
* a period before an edge
vinn   inn 0 0.17
vinp   inp 0 pwl(0 {0.17 - 0.176e6 * 57.5e-9} 100n {0.17 + 0.176e6 * 42.5e-9})
xcmp   inp inn ck vddd 0 vbp out vdda 0 tdc_comparator
xld    ld out vddd 0 sg13g2_buf_2

.tran 0.1n 100n

.control
set num_threads=1
run
let reached = time[length(time) - 1]
if reached < 99.9e-9
  echo model_comparator: transient stopped at $&reached s
  quit 1
end

* delay from the last clock edge before the output rises
let half = @vddd[dc] / 2
meas tran trip when v(out)=half rise=1
let edge = 2.5e-9 + 10e-9 * floor((trip - 2.5e-9) / 10e-9)
let cmp_delay = 1e9 * (trip - edge)
print cmp_delay
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
