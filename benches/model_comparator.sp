model_comparator: comparator offset and delay at two levels of c1, by a slow c2 ramp
.include $ROOT/circuits/tdc_comparator.spice

.option trtol=1 abstol=1e-10 rshunt=1e11

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* clock rising at 2.5 ns + k period through a kit buffer
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk   clkin clkr 50
xbclk  ck clkr vddd 0 sg13g2_buf_2

* c1 held at 0.10 and 0.25 V, c2 rising 4 mV over 2 us across it: 0.02 mV a period
vinn_a inn_a 0 0.10
vinp_a inp_a 0 pwl(0 0.098 2u 0.102)
vinn_b inn_b 0 0.25
vinp_b inp_b 0 pwl(0 0.248 2u 0.252)

xcmp_a inp_a inn_a ck vddd out_a vdda 0 tdc_comparator
xcmp_b inp_b inn_b ck vddd out_b vdda 0 tdc_comparator
xld_a  ld_a out_a vddd 0 sg13g2_buf_2
xld_b  ld_b out_b vddd 0 sg13g2_buf_2

.tran 0.2n 2u

.control
set num_threads=1
run
let reached = time[length(time) - 1]
if reached < 1.999e-6
  echo model_comparator: transient stopped at $&reached s
  quit 1
end

* the evaluation that trips is the last clock edge before the output rises; the
* offset is taken half a ramp step below c2 - c1 there
let half = @vddd[dc] / 2
let step = 4e-3 / 200
meas tran trip_a when v(out_a)=half rise=1
meas tran trip_b when v(out_b)=half rise=1
let edge_a = 2.5e-9 + 10e-9 * floor((trip_a - 2.5e-9) / 10e-9)
let edge_b = 2.5e-9 + 10e-9 * floor((trip_b - 2.5e-9) / 10e-9)
let offset_low = -2e-3 + 4e-3 * edge_a / 2e-6 - step / 2
let offset_high = -2e-3 + 4e-3 * edge_b / 2e-6 - step / 2
let cmp_delay_low = 1e9 * (trip_a - edge_a)
let cmp_delay_high = 1e9 * (trip_b - edge_b)
print offset_low offset_high cmp_delay_low cmp_delay_high
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
