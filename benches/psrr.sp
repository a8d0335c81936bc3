Vismil supply rejection bench: VOUT over VIN, 10 Hz to 10 MHz
.include circuits/vismil.spice

.param iload=20m
.param esr=0

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* supply with the AC stimulus, and reference
vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

* control pins held low, normal mode
vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* output capacitor; a zero-ohm resistor is not allowed, so ESR 0 becomes 1 uohm
cout vout nesr 1u
resr nesr 0 {max(esr, 1u)}
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
bload vout 0 i = {iload} * min(1, max(0, v(vout) / 0.1))

.control
set num_threads=1

* A failed operating point must stop this deck. The small-signal analyses read wrong
* margins from ngspice's transient fallback, although its node voltages are right.
optran 1 1 1 0 0 0
save v(vin) v(vout)
ac dec 20 10 10meg

* rejection as a positive number of dB, taken at the VIN pin
let psrr_db = db(v(vin)) - db(v(vout))
meas ac psrr_100_db find psrr_db at=100
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1meg_db find psrr_db at=1meg
let psrr_min_db = vecmin(psrr_db)
echo "psrr_min_db = $&psrr_min_db"

* spectrum for the datasheet plot
wrdata psrr.txt psrr_db
.endc
.end
