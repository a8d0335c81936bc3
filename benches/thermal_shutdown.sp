Vismil thermal shutdown bench: above the trip point from the cool state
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

* 1 mA at 1.2 V
cout vout nesr 1u
resr nesr 0 1m
rload vout 0 1.2k

* comparator held cool through the operating point, as below the release point, and released at t = 0
.ic v(xdut.xthermal.hot)=0 v(xdut.xthermal.cool)={vdd}

.control
set num_threads=1
save v(vin) v(vout) v(xdut.offq) v(xdut.gate) v(xdut.ccw) v(xdut.xthermal.hot)
tran 1u 2m

let offq_rel = v(xdut.offq) / v(vin)
meas tran vout_v find v(vout) at=2m
meas tran offq_v find v(xdut.offq) at=2m
meas tran gate_v find v(xdut.gate) at=2m
meas tran ccw_min_v min v(xdut.ccw)
echo "vout_v = $&vout_v"
echo "offq_v = $&offq_v"
echo "gate_v = $&gate_v"
echo "ccw_min_v = $&ccw_min_v"
.endc
.end
