* ldo_pass: PMOS pass device

.subckt ldo_pass VIN GATE VOUT ISNS

* 1 mm in 1 um fingers, the sense device's finger width
* dropout at 20 mA is 181 mV on ss_cold, which leaves room for a narrower device and a lower full-load gmp
xp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=1000 ad=145 as=145.29 pd=1290 ps=1292.58

* current-limit sense finger, one more finger of the array
xpsns ISNS GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_pass
