Vismil current limit bench: VOUT forced from 1.2 V down to 0 V
.include circuits/vismil.spice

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

* VOUT forced through 0.1 ohm and ramped down at 0.6 V/ms
* A DC sweep loses its way between points here, while the limit loop follows this ramp
* closely. The output capacitor is left out, since the source sets VOUT.
vforce force 0 pwl(0 1.2 50u 1.2 2.05m 0)
rforce force vout 0.1

.control
set num_threads=1
save v(vout) v(force) i(vforce)
tran 1u 2.05m
let iout = i(vforce)

meas tran limit_a find iout when v(vout)=1.1 cross=1
meas tran fold_a find iout at=2.05m
meas tran top_a find iout at=50u
meas tran mid_a find iout when v(vout)=0.6 cross=1
meas tran peak_a max iout from=50u to=2.05m

let limit_ma = 1000 * limit_a
let fold_ma = 1000 * fold_a
let limit_1v2_ma = 1000 * top_a
let limit_0v6_ma = 1000 * mid_a
let peak_ma = 1000 * peak_a
let fold_ratio = fold_ma / limit_ma
echo "limit_ma = $&limit_ma"
echo "fold_ma = $&fold_ma"
echo "fold_ratio = $&fold_ratio"
echo "limit_1v2_ma = $&limit_1v2_ma"
echo "limit_0v6_ma = $&limit_0v6_ma"
echo "peak_ma = $&peak_ma"

* curve for the datasheet plot, with the forcing source as its scale
let force_v = v(force)
setscale force_v
wrdata limit.txt v(vout) iout
.endc
.end
