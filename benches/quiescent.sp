Vismil quiescent bench: ground current at 100 uA load, then quiescent test
.include circuits/vismil.spice

.param iload=100u
.csparam iload_value={iload}

xdut vin 0 vref vout tie off bias_ok trst_n vismil

vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k

* quiescent test from 300 us
voff off_d 0 pwl(0 0 300u 0 300.01u {vdd})
roff off_d off 5k

cout vout nesr 1u
resr nesr 0 1m
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1
save v(vout) i(vsup)
tran 1u 400u
meas tran isup_normal avg i(vsup) from=200u to=300u
meas tran isup_test avg i(vsup) from=350u to=400u
let ignd_ua = 1e6 * (-isup_normal - iload_value)
let iq_test_ua = -1e6 * isup_test
meas tran vout_normal find v(vout) at=300u
* print, since echo drops the spaces of any line that holds "gnd"
print ignd_ua
echo "iq_test_ua = $&iq_test_ua"
echo "vout_v = $&vout_normal"
.endc
.end
