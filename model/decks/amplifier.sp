Vismil model: error amplifier with its bias, GATE against FB at VREF 0.6 V
.include circuits/vismil.spice

xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xcore vin 0 vref fb gate ibias off ccw lim ss ldo_core
xwell 0 ccw ldo_core_well

vin vin 0 {supply}
vref vref 0 0.6
vfb fb 0 0.6
voff off 0 0

* current limit at rest, LIM at the level the limit block sets at 1 mA, soft start finished
vlim lim 0 {lim}
vss ss 0 {supply}

* the pass gate and its wire
cgate gate 0 30f

.control
set num_threads=1
op
dc vfb 0.592 0.608 20u
wrdata amplifier.txt v(gate)
.endc
.end
