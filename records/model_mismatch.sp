model_mismatch: the model's block figures of both channels on one bias, by dc, ac and a slow c2 ramp
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_interpolator.spice
.include $ROOT/circuits/tdc_ramp_source.spice
.include $ROOT/circuits/tdc_comparator.spice
.include $ROOT/benches/channel_wiring.sp

* Both channels share one deck, so a sample draws each device once and the
* bias is common to the two, as in tdc_core.
.option abstol=1e-13 rshunt=1e11

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p
xbias  vbp vbc vdda 0 tdc_bias

* start channel
xints  vbp vbc chg chgb rst1 rampb c1s c2s vdda 0 tdc_interpolator
xrss   vbp vbc vbc 0 ramp rampb t0 t1 t2 t3 t4 t5 c2s vdda 0 tdc_ramp_source
xcmps  c2s c1s ckcs ramp 0 vbp cmps vdda 0 tdc_comparator
xwires c1s c2s chg chgb rst1 ramp rampb ckcs xints.xi1 xints.si1 xrss.sum vbp vbc 0 tdc_channel_wiring
xclks  ckcs clkr vddd 0 sg13g2_buf_2
xlds   lds cmps vddd 0 sg13g2_buf_2

* stop channel
xintp  vbp vbc chg chgb rst1 rampb c1p c2p vdda 0 tdc_interpolator
xrsp   vbp vbc vbc 0 ramp rampb t0 t1 t2 t3 t4 t5 c2p vdda 0 tdc_ramp_source
xcmpp  c2p c1p ckcp ramp 0 vbp cmpp vdda 0 tdc_comparator
xwirep c1p c2p chg chgb rst1 ramp rampb ckcp xintp.xi1 xintp.si1 xrsp.sum vbp vbc 0 tdc_channel_wiring
xclkp  ckcp clkr vddd 0 sg13g2_buf_2
xldp   ldp cmpp vddd 0 sg13g2_buf_2

* switch levels of a residue and a ramp, comparators in reset until the transient
vchg   chg 0 {vddd}
vchgb  chgb 0 0
vrst1  rst1 0 0
vramp  ramp 0 {vddd}
vrampb rampb 0 0
vt0    t0 0 0
vt1    t1 0 0
vt2    t2 0 {vddd}
vt3    t3 0 {vddd}
vt4    t4 0 {vddd}
vt5    t5 0 0
vclk   clkin 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk   clkin clkr 50

* c1 and c2 held by the bench; in the transient c2 rises 24 mV over 0.8 us across c1,
* 0.3 mV a period, from 12 mV below it
vc1s   c1s 0 dc 0.17 ac 0
vc2s   c2s 0 dc 0.17 ac 0 pwl(0 0.158 0.4u 0.182)
vc1p   c1p 0 dc 0.17 ac 0
vc2p   c2p 0 dc 0.17 ac 0 pwl(0 0.158 0.4u 0.182)

.control
set num_threads=1
let high = @vddd[dc]

* sources at two levels of c1 and c2
alter vc1s dc = 0.1
alter vc2s dc = 0.1
alter vc1p dc = 0.1
alter vc2p dc = 0.1
op
let i1_low_start = i(vc1s)
let i2_low_start = i(vc2s)
let i1_low_stop = i(vc1p)
let i2_low_stop = i(vc2p)
print i1_low_start i2_low_start i1_low_stop i2_low_stop
alter vc1s dc = 0.25
alter vc2s dc = 0.25
alter vc1p dc = 0.25
alter vc2p dc = 0.25
op
let i1_high_start = i(vc1s)
let i2_high_start = i(vc2s)
let i1_high_stop = i(vc1p)
let i2_high_stop = i(vc2p)
print i1_high_start i2_high_start i1_high_stop i2_high_stop

* node capacitance at 1 MHz, residue and ramp levels
alter vc1s dc = 0.17
alter vc2s dc = 0.17
alter vc1p dc = 0.17
alter vc2p dc = 0.17
alter vc1s ac = 1
ac lin 1 1meg 1meg
let c1_total_start = abs(imag(i(vc1s))) / (2 * pi * 1e6)
print c1_total_start
alter vc1s ac = 0
alter vc2s ac = 1
ac lin 1 1meg 1meg
let c2_total_start = abs(imag(i(vc2s))) / (2 * pi * 1e6)
print c2_total_start
alter vc2s ac = 0
alter vc1p ac = 1
ac lin 1 1meg 1meg
let c1_total_stop = abs(imag(i(vc1p))) / (2 * pi * 1e6)
print c1_total_stop
alter vc1p ac = 0
alter vc2p ac = 1
ac lin 1 1meg 1meg
let c2_total_stop = abs(imag(i(vc2p))) / (2 * pi * 1e6)
print c2_total_stop
alter vc2p ac = 0

* The model's trim law has a base and one current a bit, so the codes with
* one bit set, code 0 and code 63 fix it and check it.
foreach code 0 1 2 4 8 16 32 63
  let rest = $code
  let bit = 0
  while bit < 6
    let level = high * (rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let i2_start_code_$code = i(vc2s)
  let i2_stop_code_$code = i(vc2p)
  print i2_start_code_$code i2_stop_code_$code
end

* c1's leakage while it holds: i1 steered to its dump, reset open
alter vchg dc = 0
alter vchgb dc = $&high
op
let leak1_start = -i(vc1s)
let leak1_stop = -i(vc1p)
print leak1_start leak1_stop

* comparator offset at c1 = 0.17 V, from the first clock edge that trips it
alter vchg dc = $&high
alter vchgb dc = 0
tran 0.2n 0.4u
let reached = time[length(time) - 1]
if reached < 0.399e-6
  echo model_mismatch: transient stopped at $&reached s
  quit 1
end
let half = high / 2
let step = 24e-3 / 40
meas tran trip_start when v(cmps)=half rise=1
meas tran trip_stop when v(cmpp)=half rise=1
let edge_start = 2.5e-9 + 10e-9 * floor((trip_start - 2.5e-9) / 10e-9)
let edge_stop = 2.5e-9 + 10e-9 * floor((trip_stop - 2.5e-9) / 10e-9)
let offset_start = -12e-3 + 24e-3 * edge_start / 0.4e-6 - step / 2
let offset_stop = -12e-3 + 24e-3 * edge_stop / 0.4e-6 - step / 2
let cmp_delay_start = 1e9 * (trip_start - edge_start)
let cmp_delay_stop = 1e9 * (trip_stop - edge_stop)
if edge_start < 32.5e-9 or edge_stop < 32.5e-9
  echo model_mismatch: a comparator trips within three periods, its offset is below the ramp
  quit 1
end
print offset_start offset_stop cmp_delay_start cmp_delay_stop
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
