Vismil loop bench: phase margin by double injection at FB
.include circuits/vismil.spice

.param iload=1m
.param esr=0
.param test=0
.param cout=1u

* the seven blocks and wire loads as in vismil, FB split for the injection
* (vismil's trst_n pull-down is left out, since no controller is here)
xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xcore vin 0 vref fbc gate ibias offq ccw lim ss ldo_core
xwell 0 ccw ldo_core_well
xpass vin gate vout isns ldo_pass
xdivider vout tap 0 ldo_divider
xswitches vin 0 tap fbs vout gate tie offq ldo_switches
xlimit vin 0 vout isns vref ibias_lim lim ldo_limit
xthermal vin 0 vref ibias_tsd off bias_ok offq ss ldo_thermal
cw_gate gate 0 30f
cw_fb fbc 0 10f
cw_tap tap 0 10f
cw_ibias ibias 0 10f
cw_vout vout 0 50f
cw_isns isns 0 20f
cw_lim lim 0 10f
cw_ss ss 0 10f
cw_offq offq 0 20f
cw_ibias_lim ibias_lim 0 10f
cw_ibias_tsd ibias_tsd 0 10f

* injection: series voltage source, then a current into the switch side
vinj fbc fbs dc 0 ac 1
iinj 0 fbs dc 0 ac 0

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

* test=1 ties VOUT to FB
vtie tie_d 0 {test*vdd}
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* load
cout vout nesr {cout}
* a zero-ohm resistor is not allowed, so ESR 0 becomes 1 uohm
resr nesr 0 {max(esr, 1u)}
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1

* A failed operating point must stop this deck. The small-signal analyses read wrong
* margins from ngspice's transient fallback, although its node voltages are right.
optran 1 1 1 0 0 0

* operating point first, so both injections start from it
op
let vout_v = v(vout)
let gate_v = v(gate)
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
let cc_bias_v = v(gate) - v(ccw)
echo "cc_bias_v = $&cc_bias_v"

save v(fbc) v(fbs) vinj#branch

* voltage injection
ac dec 20 0.1 1g
let tv = -v(fbs) / v(fbc)
set injection = $curplot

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

* a loop gain that never reaches one, or no data at all, gives no figure
if pm < 1000
  let pm_deg = pm
end
if gm < 1000
  let gm_db = gm
end
let fc_khz = fc / 1000
let fg_mhz = fg / 1e6
let dc_gain_db = db(mag[0])
let regain_db = regain
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "crossings = $&ncross"
echo "gm_db = $&gm_db"
echo "fg_mhz = $&fg_mhz"
echo "phase_crossings = $&nphase"
echo "regain_db = $&regain_db"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
