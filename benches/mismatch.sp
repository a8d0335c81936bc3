Vismil mismatch bench: offset in normal and offset-test mode at 1 mA
.include circuits/vismil.spice

.param iload=1m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

* control pins held by the tester
vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* load
cout vout nesr 1u
resr nesr 0 1m
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1

* normal mode
op
let vin_level = v(vin)

* offset test: VOUT drives FB; alter keeps this sample's mismatch
alter vtie dc = $&vin_level
op

* normal mode again, to show that the sample held
alter vtie dc = 0
op

* each op is its own plot
let vout_normal = op1.v(vout)
let offset_normal = op1.v(xdut.fb) - op1.v(vref)
let offset_test = op2.v(vout) - op2.v(vref)
let vout_again = op3.v(vout)
let offset_mv = 1000 * offset_normal
let test_offset_mv = 1000 * offset_test
let match_mv = 1000 * abs(offset_test - offset_normal)
let repeat_mv = 1000 * abs(vout_again - vout_normal)
let vout_v = vout_normal
echo "vout_v = $&vout_v"
echo "offset_mv = $&offset_mv"
echo "test_offset_mv = $&test_offset_mv"
echo "match_mv = $&match_mv"
echo "repeat_mv = $&repeat_mv"
.endc
.end
