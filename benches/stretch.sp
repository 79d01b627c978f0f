stretch: stretch factor of one channel at the default trim code, from its c2 ramps
.include $ROOT/benches/channel_tb.sp

.save v(xch.c1) v(xch.c2) v(cmp)
* Truncation tolerance 0.5. A run at ss_cold stopped with timestep too small at trtol 1 after
* its step grew to 0.37 ns as the latch began to regenerate from a near tie (its time constant
* is about 65 ps), and a 0.2 ns step limit still stopped another. The tighter tolerance keeps
* the step short wherever the latch moves and lets it grow where nothing does: at tt it takes
* three quarters of the CPU of a 50 ps step limit, and both read K within the solver's spread.
.option trtol=0.5
.tran 10n 2440n

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
* Stop once the comparator has tripped on the two-period ramp (CMP is low from
* the first ramp's end until then): the crossing it follows is read, and the
* quiet rest of the run is not. At tt this reads the same K in 7 % less CPU.
stop when time > 1000n when v(cmp) > 0.5
run
let last = length(time) - 1
let reached = time[last]
let finished = 0
if reached > 2.4399e-6
  let finished = 1
end
if reached > 1e-6
  if v(cmp)[last] > 0.5
    let finished = 1
  end
end
if finished < 0.5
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
