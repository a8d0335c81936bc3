Vismil current limit bench: VOUT forced from 1.2 V down to 0 V
.include circuits/vismil.spice

.param esr=0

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

* output capacitor, open in the sweep
cout vout nesr 1u
resr nesr 0 {max(esr, 1u)}

* VOUT forced through 0.1 ohm
vforce force 0 1.2
rforce force vout 0.1

* With the default of 50 a few points of the sweep stop short of a solution and read nonsense.
.options itl2=400

.control
set num_threads=1
save v(vout) i(vforce)

* swept downward, so that every point starts from the limiting solution above it
dc vforce 1.2 -0.01 -5m
let iout = i(vforce)

meas dc limit_a find iout when v(vout)=1.1 cross=1
meas dc fold_a find iout when v(vout)=0 cross=1
meas dc top_a find iout at=1.2
meas dc mid_a find iout when v(vout)=0.6 cross=1
meas dc peak_a max iout
let knee_a = peak_a - 1m
meas dc fold_start_v find v(vout) when iout=$&knee_a cross=1

let limit_ma = 1000 * limit_a
let fold_ma = 1000 * fold_a
let limit_1v2_ma = 1000 * top_a
let limit_0v6_ma = 1000 * mid_a
let peak_ma = 1000 * peak_a
echo "limit_ma = $&limit_ma"
echo "fold_ma = $&fold_ma"
echo "limit_1v2_ma = $&limit_1v2_ma"
echo "limit_0v6_ma = $&limit_0v6_ma"
echo "peak_ma = $&peak_ma"
echo "fold_start_v = $&fold_start_v"

* curve for the datasheet plot
wrdata limit.txt v(vout) iout
.endc
.end
