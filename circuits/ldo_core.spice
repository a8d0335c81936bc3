* ldo_core: two-stage error amplifier with dynamic Miller compensation

.subckt ldo_core VIN VSS VREF FB GATE IBIAS OFF

* bias diode, ldo_bias sinks 2 uA
xpb IBIAS IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* stage 1 tail
xpt tail IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* input pair, ABBA/BAAB, bulk on tail
xpa1 d1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpa2 d1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpa3 d1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpa4 d1 VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpb1 x FB tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpb2 x FB tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpb3 x FB tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpb4 x FB tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load
xna1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xna2 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb1 x d1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb2 x d1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 2
xn2 GATE x s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnoff s2 offb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 GATE IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* OFF complement
xinvp offb OFF VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn offb OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense device and clamp
xps sd GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl sd vlim ns VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xns ns ns VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* clamp reference
xpr vlim IBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 vlim vlim rm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1 rm rm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost mirror
xnbst pbd ns VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpbd pbd pbd VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpbst GATE pbd VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* shunt drive
xpsh sh pbd VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 sh sh shm VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 shm shm VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rc1
xrc1a x r1a VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1d r1c r1d VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1e r1d r1e VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1f r1e r1f VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1g r1f r1g VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1h r1g r1h VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1i r1h r1i VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrc1j r1i rcm VSS sky130_fd_pr__res_high_po w=0.35 l=60

* Rc2 and its shunt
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
xrc2o r2n ccw VSS sky130_fd_pr__res_high_po w=0.35 l=60
xnsh rcm sh ccw VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cc, accumulation mode, and its well junction
xcc ccw GATE ccw ccw sky130_fd_pr__pfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xdw VSS ccw sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 perim=224

.ends ldo_core
