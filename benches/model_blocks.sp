model_blocks: currents, leakage and capacitance at c1 and c2 of one channel, by dc and ac
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_interpolator.spice
.include $ROOT/circuits/tdc_ramp_source.spice
.include $ROOT/circuits/tdc_comparator.spice
.include $ROOT/benches/channel_wiring.sp

.param code=28

* the same shunt as the channel decks, so the model holds c1 as they do
.option abstol=1e-13 rshunt=1e11

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

xbias  vbp vbc vdda 0 tdc_bias
xint   vbp vbc chg chgb rst1 rampb c1 c2 vdda 0 tdc_interpolator
xrs    vbp vbc vbc 0 ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source
xcmp   c2 c1 ckc ramp 0 vbp cmp vdda 0 tdc_comparator
xwire  c1 c2 chg chgb rst1 ramp rampb ckc xint.xi1 xint.si1 xrs.sum vbp vbc 0 tdc_channel_wiring

* switch levels of a residue and a ramp: i1 into c1, i2 into c2, comparator in reset
vchg   chg 0 {vddd}
vchgb  chgb 0 0
vrst1  rst1 0 0
vramp  ramp 0 {vddd}
vrampb rampb 0 0
vckc   ckc 0 0
vt0    t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1    t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2    t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3    t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4    t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt5    t5 0 {vddd*(floor(code/32)-2*floor(code/64))}

* c1 and c2 held by the bench
vc1    c1 0 dc 0.17 ac 0
vc2    c2 0 dc 0.17 ac 0

.control
set num_threads=1
let high = @vddd[dc]

* sources at two levels of c1 and c2
alter vc1 dc = 0.1
alter vc2 dc = 0.1
op
let i1_low = i(vc1)
let i2_low = i(vc2)
print i1_low i2_low
alter vc1 dc = 0.25
alter vc2 dc = 0.25
op
let i1_high = i(vc1)
let i2_high = i(vc2)
print i1_high i2_high

* node capacitance at 1 MHz, residue and ramp levels
alter vc1 dc = 0.17
alter vc2 dc = 0.17
alter vc1 ac = 1
ac lin 1 1meg 1meg
let c1_total = abs(imag(i(vc1))) / (2 * pi * 1e6)
print c1_total
alter vc1 ac = 0
alter vc2 ac = 1
ac lin 1 1meg 1meg
let c2_total = abs(imag(i(vc2))) / (2 * pi * 1e6)
print c2_total

* c1's leakage while it holds: i1 steered to its dump, reset open
alter vc1 ac = 0
alter vc2 ac = 0
alter vchg dc = 0
alter vchgb dc = $&high
op
let leak1 = -i(vc1)
print leak1
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
