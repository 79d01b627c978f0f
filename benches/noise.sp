tdc_comparator noise and single-shot jitter estimate

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the comparator is linearised at the start of evaluation and
* its input-referred noise is integrated over the bandwidth set by the
* integration time measured in transient. The result is an estimate.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/tdc_comparator.spice

.param vdd=1.2 level=0.25 vx=0.8 vp=0.4 lhold=1e12
.temp 27
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* integration time
vclock clock_in 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vreset reset_n 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xclock clock clock_in vdd vss sg13g2_buf_2
vtp tran_inp 0 {level+0.25m}
vtn tran_inn 0 {level}
xtran tran_inp tran_inn clock reset_n tran_out vdd vss tdc_comparator

* linearised comparator
* Clock and RN are held high so the tail and input pair conduct as in
* evaluation. P and Q are held at their mean over the integration window, and
* X where the input device's transconductance equals its mean over that
* window, through inductors that are open at every analysed frequency, so the
* node capacitances integrate the noise currents.
vhigh high 0 {vdd}
vlinp lin_inp 0 dc {level} ac 1
vlinn lin_inn 0 {level}
xlin lin_inp lin_inn high high lin_out vdd vss tdc_comparator
lholdx xlin.x hold_x {lhold}
lholdp xlin.p hold_p {lhold}
lholdq xlin.q hold_p {lhold}
vholdx hold_x 0 {vx}
vholdp hold_p 0 {vp}

* integrator check
vcheck check_drive 0 dc 0 ac 1
rcheck check_drive check_in 10k
gcheck 0 check_out check_in 0 1u
ccheck check_out 0 1p
lcheck check_out 0 {lhold}

.control
set noaskquit
set failures = 0
set kelvin = 300.15
set vdd_value = 1.2

set worst = 0
foreach level 0.15 0.34
  alterparam level = $level

  * integration time
  * The hold inductors are shortened for the transient because their full
  * value stalls the time step. Integration ends when the common mode of OP
  * and ON reaches the threshold of the cross-coupled NMOS pair (0.3 V),
  * where regeneration takes over.
  alterparam lhold = 1n
  reset
  save all @n.xtran.xinp.nsg13_lv_pmos[gm]
  tran 5p 14n
  let cm = (v(xtran.op) + v(xtran.on)) / 2
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(xtran.ckb)=0.6 fall=1
  meas tran tstop when cm=0.3 rise=1
  if tstart < 0 or tstop < tstart
    echo FAIL integration time not measured
    set failures = 1
    let tstart = 2n
    let tstop = 3n
  end
  let tint = tstop - tstart
  set tint = "$&tint"
  meas tran gm_area integ @n.xtran.xinp.nsg13_lv_pmos[gm] from=$&tstart to=$&tstop
  meas tran pmean avg v(xtran.p) from=$&tstart to=$&tstop
  meas tran qmean avg v(xtran.q) from=$&tstart to=$&tstop
  let gm_mean = gm_area / tint
  let pqmean = (pmean + qmean) / 2
  set gm_mean = "$&gm_mean"
  set pqmean = "$&pqmean"

  * operating point
  * X is found by bisection, the transconductance rising with X.
  alterparam lhold = 1e12
  alterparam vp = $pqmean
  let low = $level
  let high = $vdd_value
  set low = "$&low"
  set high = "$&high"
  alterparam vx = $high
  reset
  op
  let gm = @n.xlin.xinp.nsg13_lv_pmos[gm]
  if gm < $gm_mean
    echo FAIL mean transconductance out of reach at level $level
    set failures = 1
  end
  repeat 16
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vx = $middle
    reset
    op
    let gm = @n.xlin.xinp.nsg13_lv_pmos[gm]
    if gm < $gm_mean
      set low = $middle
    else
      set high = $middle
    end
  end
  let gm = @n.xlin.xinp.nsg13_lv_pmos[gm]
  let ids = @n.xlin.xinp.nsg13_lv_pmos[ids]
  set gm = "$&gm"
  set ids = "$&ids"
  set xmean = $middle

  * input-referred noise
  * An integration over tint weights the input-referred density by
  * sinc^2(f tint). Noise below 100 kHz is left out because it changes
  * slower than a whole conversion and reads as offset.
  noise v(xlin.p, xlin.q) vlinp dec 40 100k 100g
  setplot previous
  let freq = real(frequency)
  let arg = pi * freq * $tint
  let window = (sin(arg) / arg)^2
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

* integrator check
* A 10 kohm resistor into 1 uA/V gives a known input-referred density
* (4kTR), so its integral over the window must be 4kTR/(2 tint).
noise v(check_out) vcheck dec 40 100k 100g
setplot previous
let freq = real(frequency)
let arg = pi * freq * $tint
let window = (sin(arg) / arg)^2
let density = inoise_spectrum^2
let vn2 = integ(density * window)
let expected = 4 * boltz * $kelvin * 10k / (2 * $tint)
let ratio = vn2[length(vn2) - 1] / expected
echo integrator_check_ratio $&ratio
if ratio < 0.95 or ratio > 1.05
  echo FAIL window integration off on a known source
  set failures = 1
end

* total
* Every noise term is added here in quadrature.
let comparator_noise_mv = sqrt($worst) * 1000
let total_noise_mv = sqrt(comparator_noise_mv^2)
let ramp_step_mv = 2.4
let jitter_lsb = total_noise_mv / ramp_step_mv
echo comparator_noise_mv = $&comparator_noise_mv
echo jitter_lsb = $&jitter_lsb

if $failures > 0
  echo FAIL
  quit 1
end
quit 0
.endc

.end
