Vismil limit loop bench: limit loop margin by double injection at LIM
.include circuits/vismil.spice

.param esr=0
.param vout_target=1
.csparam goal={vout_target}

* the seven blocks and wire loads as in vismil, LIM split for the injection
* (vismil's trst_n pull-down is left out, since no controller is here)
xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xcore vin 0 vref fb gate ibias offq ccw lim_core ss ldo_core
xwell 0 ccw ldo_core_well
xpass vin gate vout isns ldo_pass
xdivider vout tap 0 ldo_divider
xswitches vin 0 tap fb vout gate tie offq ldo_switches
xlimit vin 0 vout isns vref ibias_lim lim_drive ldo_limit
xthermal vin 0 vref ibias_tsd off bias_ok offq ss ldo_thermal
cw_gate gate 0 30f
cw_fb fb 0 10f
cw_tap tap 0 10f
cw_ibias ibias 0 10f
cw_vout vout 0 50f
cw_isns isns 0 20f
cw_lim lim_drive 0 10f
cw_ss ss 0 10f
cw_offq offq 0 20f
cw_ibias_lim ibias_lim 0 10f
cw_ibias_tsd ibias_tsd 0 10f

* injection: series voltage source, then a current into the limiter's side
vinj lim_core lim_drive dc 0 ac 1
iinj 0 lim_drive dc 0 ac 0

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

* control pins held low, normal mode
vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* load
* The limit spreads by corner, so the control section searches rl for the VOUT asked.
cout vout nesr 1u
* a zero-ohm resistor is not allowed, so ESR 0 becomes 1 uohm
resr nesr 0 {max(esr, 1u)}
rl vout 0 {vout_target / 50m}

.control
set num_threads=1

* A failed operating point must stop this deck. The small-signal analyses read wrong
* margins from ngspice's transient fallback, although its node voltages are right.
optran 1 1 1 0 0 0

* the comparison node at rest, with 1 mA drawn
alter rl = 1.2k
op
let compare_rest_v = v(xlimit.compare)
set compare_rest = "$&compare_rest_v"

* load resistor for the VOUT asked, by false position on ln R
* The search starts from 150 mA, which every limit leaves at a third to a half of the target, and
* 15 mA, which the regulator holds at 1.2 V. It is the Illinois variant, which halves the
* error kept at one end, so that the kink where limiting gives way to regulation still closes.
* Vectors die with their plot at each op, so the search keeps its state in variables.
let x = ln(goal / 150m)
set low = "$&x"
let x = ln(goal / 15m)
set high = "$&x"
let error = -2 * goal / 3
set error_low = "$&error"
let error = 1.2 - goal
set error_high = "$&error"
let r = exp($high)
set r = "$&r"
set best_r = $r
set best_error = 1000
set held = 0
set step = 0
while $step < 16
  let x = ($low * $error_high - $high * $error_low) / ($error_high - $error_low)
  let r = exp(x)
  set x = "$&x"
  set r = "$&r"
  alter rl = $r
  op
  let error = v(vout) - goal
  set error = "$&error"
  if abs(error) < $best_error
    let best_error = abs(error)
    set best_error = "$&best_error"
    set best_r = $r
  end
  if abs(error) < 4m
    break
  end
  if error > 0
    set high = $x
    set error_high = $error
    if $held = -1
      let halved = $error_low / 2
      set error_low = "$&halved"
    end
    set held = -1
  else
    set low = $x
    set error_low = $error
    if $held = 1
      let halved = $error_high / 2
      set error_high = "$&halved"
    end
    set held = 1
  end
  let step = $step + 1
  set step = "$&step"
end

* operating point at the chosen load, so both injections start from it
alter rl = $best_r
op
let rload_ohm = $best_r
let vout_v = v(vout)
let iout_ma = 1000 * v(vout) / rload_ohm
let gate_v = v(gate)
let lim_v = v(lim_core)
let compare_v = v(xlimit.compare)
let compare_drop_v = $compare_rest - compare_v
echo "rload_ohm = $&rload_ohm"
echo "vout_v = $&vout_v"
echo "iout_ma = $&iout_ma"
echo "gate_v = $&gate_v"
echo "lim_v = $&lim_v"
echo "compare_v = $&compare_v"
echo "compare_drop_v = $&compare_drop_v"

* The margin counts only where the limit holds VOUT within 10 mV of the target, and below
* 1.1 V only with the comparison node at least 0.1 V below its rest. Between 1.1 V and 1.2 V
* both loops act on X, so the node may sit nearer its rest there.
set at_point = 0
if abs(vout_v - goal) <= 0.01
  if goal >= 1.1
    set at_point = 1
  end
  if compare_drop_v >= 0.1
    set at_point = 1
  end
end
echo "at_point = $at_point"

save v(lim_core) v(lim_drive) vinj#branch v(xcore.x) v(ccw) v(gate)

* voltage injection
ac dec 20 0.1 1g
let tv = -v(lim_drive) / v(lim_core)
set injection = $curplot

* Miller zero, where Rc and Cc carry the same current with equal voltages across them
let miller = abs((v(xcore.x) - v(ccw)) / (v(ccw) - v(gate)))
let fz = 0
let k = 1
while k < length(miller)
  if fz = 0
    if miller[k-1] < 1
      if miller[k] >= 1
        let a = ln(miller[k-1]) / (ln(miller[k-1]) - ln(miller[k]))
        let fz = real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1])) ^ a
      end
    end
  end
  let k = k + 1
end
set miller_zero = "$&fz"

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 0.1 1g
let ib = -vinj#branch
let ia = 1 - ib
let ti = ia / ib
let tv = {$injection}.tv
let t = (tv * ti - 1) / (tv + ti + 2)

* every crossing of unity gain, worst margin kept
let mag = mag(t)
let phase = cph(t) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
let freq = frequency
let npts = length(mag)
let ncross = 0
let pm = 1000
let fc = 0
let pm_above = 1000
let k = 1
while k < npts
  let m0 = mag[k-1]
  let m1 = mag[k]
  if m1 >= 1
    let pm_above = min(pm_above, 180 + phase[k])
  end
  if (m0 - 1) * (m1 - 1) <= 0
    if m0 ne m1
      let a = (m0 - 1) / (m0 - m1)
      let ph = phase[k-1] + a * (phase[k] - phase[k-1])
      let fx = real(freq[k-1]) * (real(freq[k]) / real(freq[k-1])) ^ a
      let margin = 180 + ph
      let ncross = ncross + 1
      if margin < pm
        let pm = margin
        let fc = fx
      end
    end
  end
  let k = k + 1
end

* no crossing: report the least margin where the loop gain is above one
if ncross = 0
  let pm = pm_above
  let fc = 0
end

* the highest loop gain on any climb of 1 dB or more after the gain first falls through one,
* which a resonance above the crossover shows; with no such climb, the loss at 1 GHz
let regain = db(mag[npts-1])
let lowest = 1000
let crossed = 0
let k = 1
while k < npts
  if mag[k-1] >= 1
    if mag[k] < 1
      let crossed = 1
    end
  end
  if crossed = 1
    let lowest = min(lowest, db(mag[k]))
    if db(mag[k]) - lowest >= 1
      let regain = max(regain, db(mag[k]))
    end
  end
  let k = k + 1
end

* every crossing of the phase through -180 degrees (mod 360), least gain margin kept
* A crossing with the gain above one counts too, as the loss of gain that would make it unstable.
let gm = 1000
let fg = 0
let nphase = 0
let k = 1
while k < npts
  let turn0 = floor((phase[k-1] + 180) / 360)
  let turn1 = floor((phase[k] + 180) / 360)
  if turn0 ne turn1
    let edge = 360 * max(turn0, turn1) - 180
    let a = (edge - phase[k-1]) / (phase[k] - phase[k-1])
    let gain_db = db(mag[k-1]) + a * (db(mag[k]) - db(mag[k-1]))
    let nphase = nphase + 1
    if abs(gain_db) < gm
      let gm = abs(gain_db)
      let fg = real(freq[k-1]) * (real(freq[k]) / real(freq[k-1])) ^ a
    end
  end
  let k = k + 1
end

* A phase that never reaches -180 degrees inside the band gives the loss at the band's top
* (1 GHz), which bounds the margin from below while the gain keeps falling beyond it. A loop
* still above unity there gives no figure.
if nphase = 0
  if mag[npts-1] < 1
    let gm = -db(mag[npts-1])
    let fg = real(freq[npts-1])
  end
end

* a loop gain that never reaches one, no data, or a load off its point gives no figure
if $at_point = 1
  if pm < 1000
    let pm_deg = pm
  end
  if gm < 1000
    let gm_db = gm
  end
end
let fc_khz = fc / 1000
let fg_mhz = fg / 1e6
let miller_zero_khz = $miller_zero / 1000
let dc_gain_db = db(mag[0])
let regain_db = regain
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "miller_zero_khz = $&miller_zero_khz"
echo "crossings = $&ncross"
echo "gm_db = $&gm_db"
echo "fg_mhz = $&fg_mhz"
echo "phase_crossings = $&nphase"
echo "regain_db = $&regain_db"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
