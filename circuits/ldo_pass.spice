* ldo_pass: PMOS pass device

.subckt ldo_pass VIN GATE VOUT ISNS

* 1 mm in 1 um fingers, the sense device's finger width
* dropout at 20 mA is 181 mV on ss_cold, which leaves room for a narrower device and a lower full-load gmp
xp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=1000 ad=145 as=145.29 pd=1290 ps=1292.58

* current-limit sense device, ten more fingers inside the array, 1:100
* Ten fingers rather than one, because a single finger's threshold spread alone moved the
* limit by about 3% (one sigma).
xpsns ISNS GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48

.ends ldo_pass
