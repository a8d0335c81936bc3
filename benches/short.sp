Vismil short bench: 0.1 ohm switched onto VOUT for 200 us at 1 mA load
.include circuits/vismil.spice

.param esr=0
.param iload=1m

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
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

* short from 300 us to 500 us, with 100 ns edges on the switch's drive
* The operating point can fail and leave VOUT unsettled, so the short waits 300 us.
vshort short_d 0 pwl(0 0 300u 0 300.1u 1 500u 1 500.1u 0)
sshort vout 0 short_d 0 short_switch
.model short_switch sw(vt=0.5 vh=0 ron=0.1 roff=1g)

.control
set num_threads=1
save v(vout) v(xdut.gate) i(vsup) v(xdut.xlimit.compare) @m.xdut.xlimit.xpl.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 800u 0 100n
let isup = -i(vsup)

meas tran vout_before find v(vout) at=299u
meas tran lim_rest find @m.xdut.xlimit.xpl.msky130_fd_pr__pfet_01v8_lvt[id] at=299u
meas tran ipeak_first max isup from=300u to=302u
meas tran ipeak max isup from=302u to=500u
meas tran isettled find isup at=499.9u
meas tran gate_max max v(xdut.gate) from=400u to=500u
meas tran gate_min min v(xdut.gate) from=400u to=500u
meas tran vout_peak max v(vout) from=500u to=800u
meas tran vout_end find v(vout) at=800u

let ipeak_first_ma = 1000 * ipeak_first
let ipeak_ma = 1000 * ipeak
let isettled_ma = 1000 * isettled
let gate_ripple_mv = 1000 * (gate_max - gate_min)
echo "vout_before_v = $&vout_before"
let lim_rest_na = 1e9 * abs(lim_rest)
echo "lim_rest_na = $&lim_rest_na"
echo "ipeak_first_ma = $&ipeak_first_ma"
echo "ipeak_ma = $&ipeak_ma"
echo "isettled_ma = $&isettled_ma"
echo "gate_ripple_mv = $&gate_ripple_mv"
echo "vout_peak_v = $&vout_peak"
echo "vout_v = $&vout_end"

* waveforms for the datasheet plot
wrdata short.txt v(vout) v(xdut.gate) isup v(xdut.xlimit.compare)
.endc
.end
