* ldo_thermal: thermal shutdown, power-up hold and soft-start ramp

.subckt ldo_thermal VIN VSS VREF IBIAS_TSD OFF BIAS_OK OFFQ SS

* bias diode, ldo_bias sinks 1 uA
xpb IBIAS_TSD IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias copies
* l=2 as the diode, so the copies track it. The PNP and the threshold get 1 uA, the
* comparator's tail half of that and its second stage a quarter, which keeps the block
* within 6 uA on ff_hot.
xpe vbe IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr ptat IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt tail IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl hot IBIAS_TSD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sensor, base-emitter voltage at 1 uA, about -2 mV per C
xq VSS VSS vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* threshold
* The bias current is a PTAT voltage over ldo_bias's degeneration resistor, so 15 units of
* that same resistor (w=1 l=60) give a PTAT threshold in which the sheet resistance cancels.
* It crosses the base-emitter voltage near 154 C at tt.
xr1 ptat r1 VSS sky130_fd_pr__res_high_po w=1 l=60
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=60
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=60
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=60
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=60
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=60
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=60
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=60
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=60
xr10 r9 r10 VSS sky130_fd_pr__res_high_po w=1 l=60
xr11 r10 r11 VSS sky130_fd_pr__res_high_po w=1 l=60
xr12 r11 r12 VSS sky130_fd_pr__res_high_po w=1 l=60
xr13 r12 r13 VSS sky130_fd_pr__res_high_po w=1 l=60
xr14 r13 r14 VSS sky130_fd_pr__res_high_po w=1 l=60
xr15 r14 r15 VSS sky130_fd_pr__res_high_po w=1 l=60

* hysteresis
* Three more units, shorted while cool, raise the threshold by a fifth once tripped,
* which puts the release about 19 C below the trip.
xr16 r15 r16 VSS sky130_fd_pr__res_high_po w=1 l=60
xr17 r16 r17 VSS sky130_fd_pr__res_high_po w=1 l=60
xr18 r17 VSS VSS sky130_fd_pr__res_high_po w=1 l=60
xnh r15 cool VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, hot high once vbe falls below ptat
* lvt pair for headroom at 1.6 V with vbe up to 0.8 V on cold corners, w=8 l=2 for about
* 4 mV of offset, which is about 1 C
xpc1 d1 vbe tail VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 cmp ptat tail VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2 cmp d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, the size of the mirror so that it balances at half the tail current
xn2 hot cmp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flag buffers
xi1p cool hot VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n cool hot VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p ot cool VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n ot cool VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
