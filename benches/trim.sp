trim: ramp current over the 64 trim codes, by dc
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_ramp_source.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

xbias  vbp vbc vdda 0 tdc_bias
xrs    vbp vbc ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source

* pins through kit buffers
xbrmp  ramp rampin vddd 0 sg13g2_buf_2
xbrmpb rampb rampbin vddd 0 sg13g2_buf_2
xbt0   t0 tin0 vddd 0 sg13g2_buf_2
xbt1   t1 tin1 vddd 0 sg13g2_buf_2
xbt2   t2 tin2 vddd 0 sg13g2_buf_2
xbt3   t3 tin3 vddd 0 sg13g2_buf_2
xbt4   t4 tin4 vddd 0 sg13g2_buf_2
xbt5   t5 tin5 vddd 0 sg13g2_buf_2
vrmp   rampin 0 {vddd}
vrmpb  rampbin 0 0
vt0    tin0 0 {vddd*b0}
vt1    tin1 0 {vddd*b1}
vt2    tin2 0 {vddd*b2}
vt3    tin3 0 {vddd*b3}
vt4    tin4 0 {vddd*b4}
vt5    tin5 0 {vddd*b5}

* c2 held at mid-ramp
vc2    c2 0 0.17

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
let i2 = vector(64)
let code = 0
while code < 64
  let bits = code
  let bit = 0
  while bit < 6
    let level = bits - 2*floor(bits/2)
    alterparam b$&bit = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  reset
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
rusage
.endc
.end
