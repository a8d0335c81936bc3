Vismil output noise bench: 10 Hz to 100 kHz at 20 mA, reference excluded
.include circuits/vismil.spice

.param iload=20m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

vsup vsup 0 {vdd}
rsup vsup vin 50m

* reference and its source resistance held noiseless
vref_src vref_s 0 dc 0.6 ac 1
rref vref_s vref 1k noisy=0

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

* A failed operating point must stop this deck. The small-signal analyses read wrong
* margins from ngspice's transient fallback, although its node voltages are right.
optran 1 1 1 0 0 0
noise v(vout) vref_src dec 20 10 100k
setplot noise2
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"

* spectrum for the datasheet plot
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
