Vismil bias start-up bench: slow VIN ramp from 0 V, trst_n open
.include circuits/vismil.spice

.param tramp=1m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* VIN ramp from 0 V
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* controller reset input on BIAS_OK
cok bias_ok 0 5f

* 100 uA at 1.2 V
cout vout nesr 1u
resr nesr 0 1m
rload vout 0 12k

.control
set num_threads=1
save v(vin) v(bias_ok) v(vout) @m.xdut.xbias.xnout.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]

* every node from 0 V
tran 1u 1.5m uic

* bias current after the ramp
let iref = @m.xdut.xbias.xnout.msky130_fd_pr__nfet_01v8[id]
meas tran iref_avg avg iref from=1.3m to=1.5m
let iref_ua = 1e6 * iref_avg
meas tran bias_ok_v find v(bias_ok) at=1.5m

* start-up device left on after the ramp
let istart = @m.xdut.xbias.xsu.msky130_fd_pr__nfet_01v8[id]
meas tran istart_avg avg istart from=1.3m to=1.5m
let start_leak_na = 1e9 * istart_avg

* VIN at which BIAS_OK rises, and the bias current then
let ok_margin = v(bias_ok) - 0.5 * v(vin)
meas tran t_ok when ok_margin=0 rise=last
meas tran vin_ok_v find v(vin) at=t_ok
meas tran iref_ok find iref at=t_ok
let iref_ok_ua = 1e6 * iref_ok
meas tran vout_v find v(vout) at=1.5m

echo "iref_ua = $&iref_ua"
echo "bias_ok_v = $&bias_ok_v"
echo "start_leak_na = $&start_leak_na"
echo "vin_ok_v = $&vin_ok_v"
echo "iref_ok_ua = $&iref_ok_ua"
echo "vout_v = $&vout_v"
.endc
.end
