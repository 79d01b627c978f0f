noise: single-shot jitter of an interval, estimated from .noise of the comparator, ramp sources and capacitor resets
.include $ROOT/circuits/tdc_bias.spice
.include $ROOT/circuits/tdc_interpolator.spice
.include $ROOT/circuits/tdc_ramp_source.spice
.include $ROOT/circuits/tdc_comparator.spice
.include $ROOT/benches/channel_wiring.sp

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate. Every term comes from .noise at a
* held operating point.

.param code=28 charge=0 ramp=1 v1=0.17 v2=0.17 ac1=0 ac2=1
.param level=0.25 vx=0.8 vp=0.4 lhold=1e12

* supplies, bias pin, temperature probe
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p
btemp  celsius 0 v=temper

* channel core at a held phase
* The front end is left out, so its steering and clock outputs come from
* buffers. The wire loads are the drawn channel's.
xbias  vbp vbc vdda 0 tdc_bias
xint   vbp vbc chg chgb low rampb c1 c2 vdda 0 tdc_interpolator
xrs    vbp vbc vbc low ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source
xcmp   c2 c1 low ramp low vbp cmp vdda 0 tdc_comparator
xcmpld cmpout cmp vddd 0 sg13g2_buf_2
xwire  c1 c2 chg chgb low ramp rampb low xint.xi1 xint.si1 xrs.sum vbp vbc 0 tdc_channel_wiring

* c1 and c2 held by sources whose currents appear at sense1 and sense2
vc1    c1 0 dc {v1} ac {ac1}
vc2    c2 0 dc {v2} ac {ac2}
hsense1 sense1 0 vc1 1
hsense2 sense2 0 vc2 1

* phase and trim pins
xblow  low 0 vddd 0 sg13g2_buf_2
vchg   chgin 0 {vddd*charge}
xbchg  chg chgin vddd 0 sg13g2_buf_2
vchgb  chgbin 0 {vddd*(1-charge)}
xbchgb chgb chgbin vddd 0 sg13g2_buf_2
vrmp   rampin 0 {vddd*ramp}
xbrmp  ramp rampin vddd 0 sg13g2_buf_2
vrmpb  rampbin 0 {vddd*(1-ramp)}
xbrmpb rampb rampbin vddd 0 sg13g2_buf_2
vt0    tin0 0 {vddd*(floor(code/1)-2*floor(code/2))}
xbt0   t0 tin0 vddd 0 sg13g2_buf_2
vt1    tin1 0 {vddd*(floor(code/2)-2*floor(code/4))}
xbt1   t1 tin1 vddd 0 sg13g2_buf_2
vt2    tin2 0 {vddd*(floor(code/4)-2*floor(code/8))}
xbt2   t2 tin2 vddd 0 sg13g2_buf_2
vt3    tin3 0 {vddd*(floor(code/8)-2*floor(code/16))}
xbt3   t3 tin3 vddd 0 sg13g2_buf_2
vt4    tin4 0 {vddd*(floor(code/16)-2*floor(code/32))}
xbt4   t4 tin4 vddd 0 sg13g2_buf_2
vt5    tin5 0 {vddd*(floor(code/32)-2*floor(code/64))}
xbt5   t5 tin5 vddd 0 sg13g2_buf_2

* comparator integration time
vclock clockin 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n)
xbclk  clock clockin vddd 0 sg13g2_buf_2
vreset resetin 0 pwl(0 0 1n 0 1.1n {vddd})
xbrst  resetn resetin vddd 0 sg13g2_buf_2
vtp    tranp 0 {level+0.25m}
vtn    trann 0 {level}
xtran  tranp trann clock resetn low vbp tranout vdda 0 tdc_comparator
xtrnld tranld tranout vddd 0 sg13g2_buf_2

* linearised comparator
* Clock and RN are held high so the tail and input pair conduct as in
* evaluation. P and Q are held at their mean over the integration window, and
* X where the input device's transconductance equals its mean over that
* window, through inductors that are open at every analysed frequency, so the
* node capacitances integrate the noise currents.
vlinp  linp 0 dc {level} ac 1
vlinn  linn 0 {level}
xlin   linp linn vdda vdda low vbp linout vdda 0 tdc_comparator
lholdx xlin.x holdx {lhold}
lholdp xlin.p holdp {lhold}
lholdq xlin.q holdp {lhold}
vholdx holdx 0 {vx}
vholdp holdp 0 {vp}

* integrator check, 4kTR of 10 kohm
vcheck checkdrive 0 dc 0 ac 1
rcheck checkdrive checkin 10k
gcheck 0 checkout checkin 0 1u
ccheck checkout 0 1p
lcheck checkout 0 {lhold}

* poly resistors sized as the dump loads
irppd  0 rppdtop dc 0 ac 1
xrppd  rppdtop 0 0 rppd w=0.5u l=19u
irhigh 0 rhightop dc 0 ac 1
xrhigh rhightop 0 0 rhigh w=0.5u l=30u

.control
* one thread: runs go in parallel, and threads only add to their cpu time
set num_threads=1
set noaskquit
set failures = 0
set period = 10n
set residue = 20n
set longest_ramp = 1.28u

* A failed analysis leaves these at -1, so the final check fails.
set i2 = -1
set c1 = -1
set c2 = -1
set ramp_v2 = -1
set hold_v2 = -1
set residue_v2 = -1
set i1 = -1
set worst = -1

* ramp phase, c2 held at mid-ramp
setplot const
op
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL ramp phase operating point
  quit 1
end
let kelvin = v(celsius) + 273.15
let supply = v(vdda)
set kelvin = "$&kelvin"
set supply = "$&supply"
let i2 = i(vc2)
set i2 = "$&i2"
echo supply $supply kelvin $kelvin i2 $i2

* c2 and c1 from their charging current at 1 MHz, comparator in reset
ac lin 1 1meg 1meg
let c2 = -imag(i(vc2)) / (2 * pi * 1meg)
set c2 = "$&c2"
alterparam ac1 = 1
alterparam ac2 = 0
reset
ac lin 1 1meg 1meg
let c1 = -imag(i(vc1)) / (2 * pi * 1meg)
set c1 = "$&c1"
alterparam ac1 = 0
alterparam ac2 = 1
reset

* Noise slower than 1 kHz is left out because it reads as drift over a
* record of shots, not as single-shot jitter. Above 1/T each window is
* replaced by its mean over a lobe, 1/(2 x^2), because a log sweep cannot
* follow the lobes of a long window.

* ramp current into c2 over the longest ramp
setplot const
noise v(sense2) vc2 dec 40 1k 100g
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL ramp noise analysis
  quit 1
end
setplot previous
let freq = real(frequency)
let x = pi * freq * $longest_ramp
let window = (x lt pi) * (sin(x) / x)^2 + (x ge pi) / (2 * x^2)
let charge2 = $longest_ramp^2 * integ(onoise_spectrum^2 * window)
let ramp_v2 = charge2[length(charge2) - 1] / $c2^2
set ramp_v2 = "$&ramp_v2"

* leakage onto c1 while it holds
setplot const
noise v(sense1) vc2 dec 40 1k 100g
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL hold noise analysis
  quit 1
end
setplot previous
let freq = real(frequency)
let x = pi * freq * $longest_ramp
let window = (x lt pi) * (sin(x) / x)^2 + (x ge pi) / (2 * x^2)
let charge1 = $longest_ramp^2 * integ(onoise_spectrum^2 * window)
let hold_v2 = charge1[length(charge1) - 1] / $c1^2
set hold_v2 = "$&hold_v2"

* residue phase, i1 into c1 with c2 in reset
alterparam charge = 1
alterparam ramp = 0
alterparam v1 = 0.15
alterparam v2 = 0
alterparam ac1 = 1
alterparam ac2 = 0
reset
setplot const
op
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL residue phase operating point
  quit 1
end
let i1 = i(vc1)
set i1 = "$&i1"
setplot const
noise v(sense1) vc1 dec 40 1k 100g
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL residue noise analysis
  quit 1
end
setplot previous
let freq = real(frequency)
let x = pi * freq * $residue
let window = (x lt pi) * (sin(x) / x)^2 + (x ge pi) / (2 * x^2)
let charge1 = $residue^2 * integ(onoise_spectrum^2 * window)
let residue_v2 = charge1[length(charge1) - 1] / $c1^2
set residue_v2 = "$&residue_v2"

* comparator at both ends of the c1 range
foreach level 0.15 0.34
  alterparam level = $level

  * integration time
  * The hold inductors are shortened for the transient because their full
  * value stalls the time step. Integration ends when the common mode of OP
  * and ON reaches the threshold of the cross-coupled NMOS pair (0.3 V),
  * where regeneration takes over.
  alterparam lhold = 1n
  reset
  save v(xtran.op) v(xtran.on) v(xtran.ckb) v(xtran.p) v(xtran.q) @n.xtran.xinp.nsg13_lv_pmos[gm]
  setplot const
  tran 5p 6n
  strcmp fresh $curplot const
  if $fresh = 0
    echo FAIL comparator transient at level $level
    quit 1
  end
  let reached = time[length(time) - 1]
  if reached < 5.999e-9
    echo FAIL comparator transient stopped at $&reached s
    quit 1
  end
  let cm = (v(xtran.op) + v(xtran.on)) / 2
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(xtran.ckb)=0.6 fall=1 > /dev/null
  meas tran tstop when cm=0.3 rise=1 > /dev/null
  if tstart < 0 or tstop < tstart
    echo FAIL integration time not measured at level $level
    quit 1
  end
  let tint = tstop - tstart
  set tint = "$&tint"
  meas tran gm_area integ @n.xtran.xinp.nsg13_lv_pmos[gm] from=$&tstart to=$&tstop > /dev/null
  meas tran pmean avg v(xtran.p) from=$&tstart to=$&tstop > /dev/null
  meas tran qmean avg v(xtran.q) from=$&tstart to=$&tstop > /dev/null
  let gm_mean = gm_area / tint
  let pqmean = (pmean + qmean) / 2
  set gm_mean = "$&gm_mean"
  set pqmean = "$&pqmean"

  * operating point
  * X is swept, and set where the transconductance reaches its mean.
  alterparam lhold = 1e12
  alterparam vp = $pqmean
  reset
  save all @n.xlin.xinp.nsg13_lv_pmos[gm]
  setplot const
  dc vholdx $level $supply 5m
  strcmp fresh $curplot const
  if $fresh = 0
    echo FAIL comparator sweep at level $level
    quit 1
  end
  let gm_sweep = @n.xlin.xinp.nsg13_lv_pmos[gm]
  let xmean = -1
  meas dc xmean when gm_sweep=$gm_mean rise=1 > /dev/null
  if xmean < 0
    echo FAIL mean transconductance out of reach at level $level
    quit 1
  end
  set xmean = "$&xmean"
  alter vholdx dc = $xmean
  op
  let gm = @n.xlin.xinp.nsg13_lv_pmos[gm]
  let ids = @n.xlin.xinp.nsg13_lv_pmos[ids]
  set gm = "$&gm"
  set ids = "$&ids"

  * input-referred noise, weighted over the integration time
  setplot const
  noise v(xlin.p, xlin.q) vlinp dec 40 1k 100g
  strcmp fresh $curplot const
  if $fresh = 0
    echo FAIL comparator noise analysis at level $level
    quit 1
  end
  setplot previous
  let freq = real(frequency)
  let x = pi * freq * $tint
  let window = (x lt pi) * (sin(x) / x)^2 + (x ge pi) / (2 * x^2)
  let density = inoise_spectrum^2
  let vn2 = integ(density * window)
  let total = vn2[length(vn2) - 1]
  let rms_mv = sqrt(total) * 1000

  * the input pair's channel noise must be there, near 2 x 4kT gamma/gm
  let white = mean(density[length(density) - 81, length(density) - 61])
  let gamma = white * $gm / (8 * boltz * $kelvin)
  echo level $level tint $tint x $xmean p $pqmean gm $gm ids $ids gamma $&gamma noise_mv $&rms_mv
  if gamma < 0.3 or gamma > 5
    echo FAIL input pair channel noise missing or implausible
    set failures = 1
  end
  if total > $worst
    set worst = "$&total"
  end
end

* integrator check on a known white source, at every window used
setplot const
noise v(checkout) vcheck dec 40 1k 100g
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL integrator check analysis
  quit 1
end
setplot previous
let freq = real(frequency)
let density = inoise_spectrum^2
let white = 4 * boltz * $kelvin * 10k
foreach span $tint $residue $longest_ramp
  let x = pi * freq * $span
  let window = (x lt pi) * (sin(x) / x)^2 + (x ge pi) / (2 * x^2)
  let vn2 = integ(density * window)
  let ratio = vn2[length(vn2) - 1] / (white / (2 * $span))
  echo integrator check over $span s ratio $&ratio
  if ratio < 0.95 or ratio > 1.05
    echo FAIL window integration off on a known source
    set failures = 1
  end
end

* poly resistors must show 4kTR in .noise
setplot const
noise v(rppdtop) irppd dec 10 100k 10meg
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL rppd noise analysis
  quit 1
end
setplot previous
let ratio = onoise_spectrum[10]^2 / (4 * boltz * $kelvin * onoise_spectrum[10] / inoise_spectrum[10])
echo rppd thermal noise over 4kTR $&ratio
if ratio < 0.9 or ratio > 1.1
  echo FAIL rppd makes no thermal noise in .noise
  set failures = 1
end
setplot const
noise v(rhightop) irhigh dec 10 100k 10meg
strcmp fresh $curplot const
if $fresh = 0
  echo FAIL rhigh noise analysis
  quit 1
end
setplot previous
let ratio = onoise_spectrum[10]^2 / (4 * boltz * $kelvin * onoise_spectrum[10] / inoise_spectrum[10])
echo rhigh thermal noise over 4kTR $&ratio
if ratio < 0.9 or ratio > 1.1
  echo FAIL rhigh makes no thermal noise in .noise
  set failures = 1
end

* total at the comparator input, in counts of the ramp step
* Terms are added in quadrature. The bias noise common to i1 and i2 partly
* cancels in the ratio, which this ignores.
setplot const
let step = $i2 * $period / $c2
let ktc_v2 = boltz * $kelvin * (1 / $c1 + 1 / $c2)
let total_v2 = $worst + $ramp_v2 + $hold_v2 + $residue_v2 + ktc_v2
let channel_counts = sqrt(total_v2) / step

* an interval carries both channels' noise, and a count is 64/K of an lsb
let stretch = ($c2 / $c1) * ($i1 / $i2)
let jitter = sqrt(2) * channel_counts * 64 / stretch
let valid = ($i2 gt 0) * ($i1 gt 0) * ($c1 gt 0) * ($c2 gt 0) * ($worst gt 0) * ($ramp_v2 gt 0)
let valid = valid * ($hold_v2 gt 0) * ($residue_v2 gt 0) * (jitter gt 0) * (jitter lt 100)
set passed = 0
if valid > 0
  set passed = 1
end
if $passed = 0 or $failures > 0
  echo FAIL
  quit 1
end

let i1_ua = $i1 * 1e6
let i2_ua = $i2 * 1e6
let c1_pf = $c1 * 1e12
let c2_pf = $c2 * 1e12
let ramp_step_mv = step * 1000
let comparator_noise_mv = sqrt($worst) * 1000
let ramp_noise_mv = sqrt($ramp_v2) * 1000
let hold_noise_mv = sqrt($hold_v2) * 1000
let residue_noise_mv = sqrt($residue_v2) * 1000
let ktc_noise_mv = sqrt(ktc_v2) * 1000
let total_noise_mv = sqrt(total_v2) * 1000
echo i1_ua = $&i1_ua
echo i2_ua = $&i2_ua
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo ramp_step_mv = $&ramp_step_mv
echo comparator_noise_mv = $&comparator_noise_mv
echo ramp_noise_mv = $&ramp_noise_mv
echo hold_noise_mv = $&hold_noise_mv
echo residue_noise_mv = $&residue_noise_mv
echo ktc_noise_mv = $&ktc_noise_mv
echo total_noise_mv = $&total_noise_mv
echo stretch_estimate = $&stretch
echo channel_jitter_counts = $&channel_counts
echo jitter_lsb = $&jitter
shell sh $ROOT/tools/run_cpu.sh
quit 0
.endc

.end
