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
tran 1u 1.5m

* The pass device is off once GATE sits at VIN. VOUT then decays with the load, down to where
* the pass device's leakage at this temperature meets the load current.
let gate_drive = v(vin) - v(xdut.gate)
meas tran gate_drive_end find gate_drive at=1.5m
let gate_drive_mv = 1000 * gate_drive_end
meas tran vout_v find v(vout) at=1.5m
meas tran ccw_min_v min v(xdut.ccw)
echo "gate_drive_mv = $&gate_drive_mv"
echo "vout_v = $&vout_v"
echo "ccw_min_v = $&ccw_min_v"
.endc
.end
