Vismil line transient bench: VIN 1.98 V to 1.6 V and back in 1 us at 10 mA
.include circuits/vismil.spice

.param iload=10m
.param vhigh=1.98
.param vlow=1.6

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* VIN falls at 20 us and rises again at 120 us, 1 us edges
vsup vsup 0 pwl(0 {vhigh} 20u {vhigh} 21u {vlow} 120u {vlow} 121u {vhigh})
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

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
save v(vout) v(vin)
tran 10n 220u 0 20n

meas tran vout_before find v(vout) at=19u
meas tran vout_min min v(vout) from=20u to=120u
meas tran vout_max max v(vout) from=120u to=220u
meas tran vout_low avg v(vout) from=100u to=120u
let dip_mv = 1000 * (vout_before - vout_min)
let overshoot_mv = 1000 * (vout_max - vout_low)
echo "vout_before_v = $&vout_before"
echo "vout_min_v = $&vout_min"
echo "dip_mv = $&dip_mv"
echo "overshoot_mv = $&overshoot_mv"

* waveform for the datasheet plot
wrdata line_step.txt v(vout) v(vin)
.endc
.end
