Vismil thermal bench: trip and release by DC sweeps of temperature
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

* 1 mA at 1.2 V, a resistor so that VOUT rests at 0 V once the pass device is off
cout vout nesr 1u
resr nesr 0 1m
rload vout 0 1.2k

* In normal mode every sweep point falls back to gmin stepping, which restarts from 0 V and
* can settle the comparator in either state where both exist. The nodeset steers each
* restart to the cool state, and a large gmin factor keeps the first gmin step small.
.nodeset v(xdut.xthermal.hot)=0

.control
set num_threads=1
option itl2=1000 gminfactor=1e8
save v(vin) v(vout) v(xdut.offq)

* The sweeps stop at 159.5 C, since the kit's pfet_01v8_lvt at w=0.42 l=15 (the bias
* start-up pull-up) loses its drain current near 160 C (earlier on ss) and no operating point exists.
* A false trip on the way up, or a false release on the way down, is always followed by
* the true one, so the last crossing of each sweep is taken.
dc temp 85 159.5 0.25
let offq_rel = v(xdut.offq) / v(vin)
meas dc trip_c when offq_rel=0.5 rise=last
meas dc offq_85_v find v(xdut.offq) at=85
meas dc vout_85_v find v(vout) at=85
echo "trip_c = $&trip_c"
echo "offq_85_v = $&offq_85_v"
echo "vout_85_v = $&vout_85_v"
set trip = $&trip_c

dc temp 159.5 85 -0.25
let offq_rel = v(xdut.offq) / v(vin)
meas dc release_c when offq_rel=0.5 fall=last
meas dc offq_back_v find v(xdut.offq) at=85

let hysteresis_c = $trip - release_c
echo "release_c = $&release_c"
echo "hysteresis_c = $&hysteresis_c"
echo "offq_back_v = $&offq_back_v"
.endc
.end
