Vismil core bench: low-frequency gain from FB to GATE, loop closed at DC only
.include circuits/vismil.spice
.include circuits/ldo_pass.spice
.include circuits/ldo_divider.spice

.param iload=1m

xcore vin 0 vref fb gate ibias off ccw lim ss ldo_core
* Cc's well junction, which sits at the level above in vismil
xwell 0 ccw ldo_core_well
xpass vin gate vout vout ldo_pass
xdivider vout tap 0 ldo_divider

* the bench's 2 uA sink in place of ldo_bias
ibias ibias 0 2u

* supplies, reference and the OFF pin
vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k
voff off_d 0 0
roff off_d off 5k

* current limit idle, soft start finished
vlim lim_d 0 0
rlim lim_d lim 5k
vss ss_d 0 {vdd}
rss ss_d ss 5k

* The loop is closed through the inductor for the operating point only. At 0.1 Hz it is
* 0.6 Gohm against the 30 kohm divider, and the capacitor ties FB to the test source.
lfb tap fb 1e9
cinj fb inj 1e3
vinj inj 0 dc 0 ac 1

* load
cout vout nesr 1u
resr nesr 0 1m
iload vout 0 {iload}

.control
set num_threads=1
op
let vout_v = v(vout)
let gate_v = v(gate)
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"

save v(gate) v(fb)
ac dec 10 0.01 10meg
meas ac gain_low find vdb(gate) at=0.1
let core_gain_db = gain_low
echo "core_gain_db = $&core_gain_db"
.endc
.end
