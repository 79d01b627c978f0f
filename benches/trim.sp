trim: ramp current over the 64 trim codes, by dc
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_ramp_source.spice
.include $ROOT/circuits/tdc_powerdown.spice

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

xbias  vbp vbc vdda 0 tdc_bias
xpd    pd vbc vbcs pdo vdda vddd 0 tdc_powerdown
xrs    vbp vbc vbcs pdo ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source

* pins through kit buffers
xbpd   pd pdin vddd 0 sg13g2_buf_2
xbrmp  ramp rampin vddd 0 sg13g2_buf_2
xbrmpb rampb rampbin vddd 0 sg13g2_buf_2
xbt0   t0 tin0 vddd 0 sg13g2_buf_2
xbt1   t1 tin1 vddd 0 sg13g2_buf_2
xbt2   t2 tin2 vddd 0 sg13g2_buf_2
xbt3   t3 tin3 vddd 0 sg13g2_buf_2
xbt4   t4 tin4 vddd 0 sg13g2_buf_2
xbt5   t5 tin5 vddd 0 sg13g2_buf_2
vpd    pdin 0 0
vrmp   rampin 0 {vddd}
vrmpb  rampbin 0 0
vt0    tin0 0 0
vt1    tin1 0 0
vt2    tin2 0 0
vt3    tin3 0 0
vt4    tin4 0 0
vt5    tin5 0 0

* c2 held at mid-ramp
vc2    c2 0 0.17

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
let high = @vddd[dc]
let i2 = vector(64)
let ladder_top = vector(2)
let code = 0

* bits by alter, since alterparam and reset re-read the kit's libraries for every code
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = high * (rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let i2[code] = i(vc2)
  destroy
  let code = code + 1
end
let codes = vector(64)
settype current i2
setscale codes
wrdata trim_i2.txt i2
let i2_default = i2[28]
print i2_default

* power-down at code 63: no current reaches c2, and the ladder stays biased
let bit = 0
while bit < 6
  alter vt$&bit dc = $&high
  let bit = bit + 1
end
op
let ladder_top[0] = v(xrs.n5)
destroy
alter vpd dc = $&high
op
let powerdown_i2 = i(vc2)
let ladder_top[1] = v(xrs.n5)
let powerdown_ladder_shift = ladder_top[1] - ladder_top[0]
print powerdown_i2 powerdown_ladder_shift
shell sh $ROOT/tools/run_cpu.sh
.endc
.end
