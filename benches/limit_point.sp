Vismil limit point bench: VOUT forced from 1.2 V down to 1.0 V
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

* VOUT forced through 0.1 ohm and ramped down at the limit bench's 0.6 V/ms
* The ramp stops at 1.0 V, a sixth of that bench, so that mismatch samples stay cheap, and
* it reads the limit at 1.1 V with the same history.
vforce force 0 pwl(0 1.2 50u 1.2 383.3u 1.0)
rforce force vout 0.1

.control
set num_threads=1
save v(vout) i(vforce)
tran 1u 383.3u

meas tran limit_a find i(vforce) when v(vout)=1.1 cross=1
let limit_ma = 1000 * limit_a
echo "limit_ma = $&limit_ma"
.endc
.end
