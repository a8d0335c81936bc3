Vismil line regulation bench: VIN 1.6 V to 1.98 V at 10 mA
.include circuits/vismil.spice

.param iload=10m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* VIN swept by the bench
vsup vsup 0 1.8
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

cout vout nesr 1u
resr nesr 0 1m
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1
dc vsup 1.6 1.98 10m
let vout_max = maximum(v(vout))
let vout_min = minimum(v(vout))
let delta_mv = 1000 * (vout_max - vout_min)
meas dc vout_low find v(vout) at=1.6
meas dc vout_high find v(vout) at=1.98
let slope_mv = 1000 * (vout_high - vout_low)
echo "delta_mv = $&delta_mv"
echo "line_slope_mv = $&slope_mv"
.endc
.end
