* ldo_core: two-stage error amplifier with dynamic Miller compensation

.subckt ldo_core VIN VSS VREF FB GATE IBIAS OFF CCW LIM SS

* bias diode, ldo_bias sinks 2 uA
xpb IBIAS IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* stage 1 tail, 6 uA
xpt tail IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* input pair, ABBA/BAAB in layout
* l=2 for gain, since the pair sees only a few hundred mV of VSD.
* Bulk on VIN: body effect lifts the tail, which keeps X-side drains in saturation
* at full boost on fs and 85 C, where the lvt threshold is lowest.
xpa1 d1 VREF tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpa2 d1 VREF tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpa3 d1 VREF tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpa4 d1 VREF tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpb1 X FB tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpb2 X FB tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpb3 X FB tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpb4 X FB tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* soft start, one more pair unit on the reference side
* While SS is below VREF it takes the reference side's share, so the loop regulates to 2 SS.
* Once SS has charged towards VIN it is off by more than 0.5 V of VSG.
xpss d1 SS tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load, 100 um2 a side
* wide and short for a low VGS, which leaves the pair its headroom on ss_cold
xna1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xna2 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb1 X d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb2 X d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current limit on X, where only stage 1's 6 uA opposes it
xnlim X LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* damper on X, about 60 kohm into 1.5 to 1.9 pF to VSS
* It holds the Q of the X and GATE pole pair down in every state, limiting included,
* where stage 2's gain falls to about 4.5 and the pair peaked near 5 MHz. A lower resistor
* damps harder but costs the limit loop phase near dropout on ss_cold, and a smaller capacitor
* costs the limit loop its gain margin there at VOUT 0.35 V to 0.85 V.
xrd1 X damp_mid VSS sky130_fd_pr__res_high_po w=0.35 l=32
xrd2 damp_mid damp VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcd VSS damp VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* stage 2 and its OFF switch
* wide enough to hold GATE near ground in dropout against the clamped boost
xn2 GATE X s2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xnoff s2 offb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* stage 2 base load, 4 uA
xp2 GATE IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* OFF complement
xinvp offb OFF VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn offb OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense device, 1/1000 of the pass width, and its diode
xps sd GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns sd sd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* boost mirror
xnbst pbd sd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpbd pbd pbd vb VIN sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpbst GATE pbd vb VIN sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* boost clamp
* In dropout the sense device overstates the load several times, so the whole boost group
* is fed through one IBIAS copy that saturates at about twice its 20 mA current.
xplim vb IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* shunt drive, a sixteenth of the sensed current
* xnd1 copies the stage-2 VGS and xnd2 the shunt at twice its width, so the shunt's overdrive follows load
xpsh sh pbd vb VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 sh sh shm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 shm shm VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Rc1, eight 56 kohm units
xrc1a X r1a VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1d r1c r1d VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1e r1d r1e VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1f r1e r1f VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1g r1f r1g VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1h r1g rcm VSS sky130_fd_pr__res_high_po w=0.35 l=60

* Rc2, 22 units, shunted at heavy load
xrc2a rcm r2a VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2b r2a r2b VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2c r2b r2c VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2d r2c r2d VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2e r2d r2e VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2f r2e r2f VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2g r2f r2g VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2h r2g r2h VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2i r2h r2i VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2j r2i r2j VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2k r2j r2k VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2l r2k r2l VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2m r2l r2m VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2n r2m r2n VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2o r2n r2o VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2p r2o r2p VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2q r2p r2q VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2r r2q r2r VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2s r2r r2s VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2t r2s r2t VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2u r2t r2u VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc2v r2u CCW VSS sky130_fd_pr__res_high_po w=0.35 l=60

* Rc2 shunt, in triode
xnsh rcm sh CCW VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cc, accumulation mode: gate plate on GATE, n-well plate on CCW
* The well's junction to the substrate has no device in the layout, so it sits in vismil on the CCW port.
xcc CCW GATE CCW CCW sky130_fd_pr__pfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

.ends ldo_core
