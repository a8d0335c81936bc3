Vismil overload bench: a resistor switched onto VOUT in 1 us for 200 us over a 1 mA load
.include circuits/vismil.spice

.param esr=0
.param rover=18

xdut vin 0 vref vout tie off bias_ok trst_n vismil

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

* output capacitor; a zero-ohm resistor is not allowed, so ESR 0 becomes 1 uohm
cout vout nesr 1u
resr nesr 0 {max(esr, 1u)}

* 1 mA electronic load, its full current from 0.1 V up
bload vout 0 i = 1m * min(1, max(0, v(vout) / 0.1))

* overload resistor, its conductance ramped over 1 us at 100 us and back at 300 us
* 18 ohm holds VOUT near 1 V on the limit, 10 ohm near 0.5 V and 1 ohm near 0 V on the fold.
vramp ramp 0 pwl(0 0 100u 0 101u 1 300u 1 301u 0)
bover vout 0 i = v(vout) * v(ramp) / {rover}

.control
set num_threads=1
save v(vout) i(vsup)
tran 20n 500u 0 100n
let isup = -i(vsup)

* the hold, its last 50 us, and the release
meas tran vout_before find v(vout) at=99u
meas tran ipeak max isup from=100u to=301u
meas tran isettled avg isup from=250u to=300u
meas tran ihigh max isup from=250u to=300u
meas tran ilow min isup from=250u to=300u
meas tran vout_hold avg v(vout) from=250u to=300u
meas tran vout_peak max v(vout) from=301u to=500u
meas tran vout_end avg v(vout) from=480u to=500u

let ipeak_ma = 1000 * ipeak
let isettled_ma = 1000 * isettled
let ripple_ma = 1000 * (ihigh - ilow)
echo "vout_before_v = $&vout_before"
echo "ipeak_ma = $&ipeak_ma"
echo "isettled_ma = $&isettled_ma"
echo "ripple_ma = $&ripple_ma"
echo "vout_hold_v = $&vout_hold"
echo "vout_peak_v = $&vout_peak"
echo "vout_v = $&vout_end"

* waveforms for the datasheet plot
wrdata overload.txt v(vout) isup
.endc
.end
