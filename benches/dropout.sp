Vismil dropout bench: VIN ramped down at 20 mA
.include circuits/vismil.spice

.param iload=20m
.csparam iload_value={iload}

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* VIN ramped by the bench from 1.8 V to 1.0 V at 0.2 V/ms
* A DC sweep loses its way between points here, while each operating point solves alone.
* At this rate the output capacitor carries about 1% of the load, and its current is
* measured apart, so that the ground current leaves it out.
vsup vsup 0 pwl(0 1.8 100u 1.8 4.1m 1.0)
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

vcap vout cap 0
cout cap nesr 1u
resr nesr 0 1m
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1
save v(vin) v(vout) vsup#branch vcap#branch
tran 2u 4.1m

* reference level at VIN 1.8 V
meas tran vout_ref find v(vout) at=100u
let vout_low = 0.98 * vout_ref
meas tran t_drop when v(vout)=$&vout_low fall=1
meas tran vin_drop find v(vin) at=$&t_drop
let dropout_mv = 1000 * (vin_drop - vout_low)

* ground current where the output has dropped
let ignd = -vsup#branch - vcap#branch - $&iload_value
meas tran ignd_drop find ignd at=$&t_drop
let ignd_dropout_ua = 1e6 * ignd_drop
echo "vout_ref_v = $&vout_ref"
echo "dropout_mv = $&dropout_mv"
* print, since echo drops the spaces of any line that holds "gnd"
print ignd_dropout_ua

* ramp for the datasheet plot
wrdata dropout.txt v(vin) v(vout)
.endc
.end
