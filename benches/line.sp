Vismil line regulation bench: VIN ramped from 1.6 V to 1.98 V at 10 mA
.include circuits/vismil.spice

.param iload=10m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* VIN ramped by the bench, held at 1.6 V for 1 ms first
* The ramp takes 3 ms, slow against the loop, and the hold lets a start from ngspice's
* transient operating point settle before the figure is read.
vsup vsup 0 pwl(0 1.6 1m 1.6 4m 1.98 4.2m 1.98)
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
save v(vin) v(vout)
tran 2u 4.2m
meas tran vout_max max v(vout) from=1m to=4.2m
meas tran vout_min min v(vout) from=1m to=4.2m
let delta_mv = 1000 * (vout_max - vout_min)
meas tran vout_low find v(vout) at=1m
meas tran vout_high find v(vout) at=4.2m
let slope_mv = 1000 * (vout_high - vout_low)
echo "delta_mv = $&delta_mv"
echo "line_slope_mv = $&slope_mv"
.endc
.end
