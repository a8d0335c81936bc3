Vismil model: whole circuit on transistors, VOUT at 100 uA, 1 mA and 20 mA
.include circuits/vismil.spice

xdut vin 0 vref vout tie off bias_ok trst_n vismil

vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

cout vout 0 1u
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
vload load 0 100u
bload vout 0 i = v(load) * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1
op
alter vload dc = 1m
op
alter vload dc = 20m
op

* each op is its own plot
let vout_100u = op1.v(vout)
let vout_1m = op2.v(vout)
let vout_20m = op3.v(vout)
echo "vout_100u = $&vout_100u"
echo "vout_1m = $&vout_1m"
echo "vout_20m = $&vout_20m"
.endc
.end
