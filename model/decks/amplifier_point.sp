Vismil model: error amplifier at its 1 mA and 20 mA operating points
.include circuits/vismil.spice

xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xcore vin 0 vref fb gate ibias off ccw lim ss ldo_core
xwell 0 ccw ldo_core_well

vin vin 0 {supply}
vref vref 0 0.6
vfb fb 0 dc {fb_1m} ac 1
.csparam fb_heavy={fb_20m}
voff off 0 0

* current limit at rest, LIM at the level the limit block sets at 1 mA, soft start finished
vlim lim 0 {lim}
vss ss 0 {supply}

cgate gate 0 30f

.control
set num_threads=1

* transconductance of the matched devices at 1 mA
op
let gate_1m = v(gate)
echo "gate_1m = $&gate_1m"
* device probes

* input noise at 20 mA, 10 Hz to 100 kHz
alter vfb dc = $&fb_heavy
op
let gate_20m = v(gate)
echo "gate_20m = $&gate_20m"
noise v(gate) vfb dec 20 10 100k
let input_noise_v = inoise_total
echo "input_noise_v = $&input_noise_v"
.endc
.end
