Vismil load step bench: 100 uA to 20 mA with a 1 us edge
.include circuits/vismil.spice

.param esr=0
.param ilight=100u
.param iheavy=20m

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

* load step at 5 us
* The transient starts from the operating point at 100 uA, so no settling time is needed.
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
vload load 0 pwl(0 {ilight} 5u {ilight} 6u {iheavy})
bload vout 0 i = v(load) * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1
save v(vout) v(xdut.gate)
tran 10n 40u 0 20n

meas tran vout_before find v(vout) at=4.9u
meas tran vout_min min v(vout) from=5u to=40u
meas tran vout_end find v(vout) at=40u
let undershoot_mv = 1000 * (vout_before - vout_min)
let settled_mv = 1000 * (vout_before - vout_end)
echo "vout_before_v = $&vout_before"
echo "undershoot_mv = $&undershoot_mv"
echo "settled_mv = $&settled_mv"

* waveform for the datasheet plot
wrdata load_step.txt v(vout) v(xdut.gate)
.endc
.end
