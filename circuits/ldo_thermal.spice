* ldo_thermal: thermal shutdown, power-up hold and soft-start ramp

.subckt ldo_thermal VIN VSS VREF IBIAS_TSD OFF BIAS_OK OFFQ SS

* bias diode, ldo_bias sinks 1 uA
xpb IBIAS_TSD IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* over-temperature flag, low until the sensor is in
xnot ot VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OFFQ = OFF or over-temperature or not BIAS_OK
xokb_p okb BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokb_n okb BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_p1 nor1 OFF VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p2 nor2 ot nor1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p3 run okb nor2 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_n1 run OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_n2 run ot VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_n3 run okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffq_p OFFQ run VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffq_n OFFQ run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* soft start: about 35 nA into 17 pF, 0.6 V in about 0.3 ms at tt
* The charge device is four w=0.42 l=5 in series. One w=0.42 device in the l=8 to 20 um
* bin stops the run on ss, and at this width the threshold is low, so the stack carries
* about twice what its W/L against the bias diode gives.
xpss1 ssa IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpss2 ssb IBIAS_TSD ssa VIN sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpss3 ssc IBIAS_TSD ssb VIN sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpss4 SS IBIAS_TSD ssc VIN sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp capacitor, accumulation mode as Cc: gate on SS, n-well on VSS
* 15 to 18.5 pF from 0.1 V to 0.7 V. Against VIN it would couple the rest of a fast VIN
* ramp onto SS once the hold releases, and the loop would start from half of VREF.
xcss VSS SS VSS VSS sky130_fd_pr__pfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* held at ground while OFFQ is high
xnrst SS OFFQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ldo_thermal
