stretch: stretch factor of one channel at the default trim code, from its c2 ramps
.include $ROOT/benches/channel_tb.sp

.save v(xch.c1) v(xch.c2)
* Steps of at most 50 ps, near the latch's regeneration time constant (about 65 ps, estimated
* from its node capacitance and gm). A run at ss_cold stopped with timestep too small after its
* step grew to 0.37 ns as the latch began to regenerate from a near tie, and a 0.2 ns limit
* still stopped another.
.tran 10n 2440n 0 50p

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
run
let reached = time[length(time) - 1]
if reached < 2.4399e-6
  echo stretch: transient stopped at $&reached s
  quit 1
end

* c2 - c1 once a period, in the comparator's reset half
linearize v(xch.c2) v(xch.c1)
let diff = v(xch.c2) - v(xch.c1)
meas tran v1_one_period find v(xch.c1) at=500n
meas tran v1_two_periods find v(xch.c1) at=1500n
meas tran cross_one_period when diff=0 rise=1 from=70n to=840n
meas tran cross_two_periods when diff=0 rise=1 from=940n to=2430n
let factor = ((cross_two_periods - 932.5e-9) - (cross_one_period - 62.5e-9)) / 10e-9
print factor
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
