* ldo_limit: foldback current limit

.subckt ldo_limit VIN VSS VOUT ISNS VREF IBIAS_LIM LIM

* bias diode, ldo_bias sinks 1 uA
* w=1 fingers like its copies, since a w=4 device sits in another model bin and copies 2:1 wrong
xpb IBIAS_LIM IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* NMOS bias, 0.25 uA, with the comparison copy's cascode bias stacked on top
* lvt on top keeps the stack under a VIN of 1.6 V on ss_cold, and wide so that its VGS, and with
* it the cascodes' sources, sit low
xpbn bias_cascode IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbc bias_cascode bias_cascode bias_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
xnbn bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode amplifier, ISNS held at VOUT
* NMOS pair, because VOUT sits within 0.4 V of VIN at 1.6 V on ss_cold
xnct cascode_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnca cascode_mirror VOUT cascode_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncb cascode_gate ISNS cascode_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpca cascode_mirror cascode_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb cascode_gate cascode_mirror VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc VIN cascode_gate VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* weak pull-down on the cascode gate
* Below VOUT of about 0.6 V the pair has no headroom and its output floats, so this
* holds the cascode fully on and the sensed current keeps flowing.
* A matching stack on the mirror side keeps the pair balanced, because ISNS a few mV off VOUT
* moves the short sense finger's current by a percent or more.
xnpd1 cascode_gate bias_n pull_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpd2 pull_down bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpd3 cascode_mirror bias_n pull_mirror VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpd4 pull_mirror bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slew aid on the cascode gate, 0.5 pF of MIM from VOUT
* When a short pulls VOUT down in 100 ns, the pair's 0.25 uA tail took about 2 us to pull the
* wide cascode's gate down, and until then ISNS sat near VIN and the sense device sensed
* too little. The capacitor carries VOUT's fall onto the gate, about half of it against the
* gate's own 0.5 pF, and holds no charge at DC. An NMOS from the gate to VOUT, driven by
* ISNS, did the same but hung ngspice's transient start-up on ss at -40 C.
xcsa VOUT cascode_gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sense cascode, own well on ISNS for the least VSG
* wide, since it carries 0.6 mA at the limit with its gate no lower than the pair's tail
xpcas sense cascode_gate ISNS ISNS sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78

* sense diode and the 1:2400 copy into the comparison node
* The copy is ten diode units in series, in effect one device ten units long, so that its
* 0.25 uA at the limit matches to about 1% where a single unit spread the limit by about 7%.
* The stack carries about 16% less than a tenth of a unit, so the diode has 200 units, not 240.
* The copy is cascoded. Uncascoded, its drain follows VIN less a PMOS VSG, and DIBL moved
* the ratio by about 10% between 1.6 V and 1.8 V. The cascode is a standard-threshold w=1
* l=2 on an lvt bias diode, so the stack's top sits near 0.45 V: with an lvt cascode it sat
* within 15 mV of the comparison node on ss at -40 C, where the node limits near 0.65 V, and
* the copy fell out of saturation.
xns sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=2 nf=200 ad=58 as=58.58 pd=458 ps=462.58
xnc1 compare_low sense copy1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 copy1 sense copy2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3 copy2 sense copy3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4 copy3 sense copy4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc5 copy4 sense copy5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc6 copy5 sense copy6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc7 copy6 sense copy7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc8 copy7 sense copy8 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc9 copy8 sense copy9 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc10 copy9 sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas compare bias_cascode compare_low VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold amplifier, node threshold held at VREF
* The compensation capacitor is an NMOS to VSS. As a PMOS to VIN it left inversion on ss at
* -40 C and 1.6 V, and the loop lost its phase margin there.
xptt threshold_tail IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta threshold_mirror VREF threshold_tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptb threshold_out threshold threshold_tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnta threshold_mirror threshold_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntb threshold_out threshold_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc VSS threshold_out VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=16 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* threshold current, VREF over 1.2 Mohm
* The amplifier's output stops near VREF plus a VSG, too low to hold a PMOS gate at a VIN
* of 1.98 V, so it drives a PMOS diode through an NMOS instead.
* The mirror units are wide and long for matching, which slows the loop, so the NMOS is
* degenerated to cut its gain. Narrower units of the same area need too much VSG for the
* dropout point on ss at -40 C (VIN about 1.35 V).
xnts threshold_diode threshold_out threshold_source VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrts1 threshold_source threshold_rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrts2 threshold_rs1 threshold_rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrts3 threshold_rs2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120
xptd threshold_diode threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptf1 threshold threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xptf2 threshold threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrt1 threshold rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrt10 rt9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* half of the threshold current into the comparison node
xptk compare threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* fold amplifier, node fold held at VREF
xpft fold_tail IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfa fold_mirror VREF fold_tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfb fold_out fold fold_tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfa fold_mirror fold_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfb fold_out fold_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* compensation to VSS, as in the threshold amplifier
* A quarter of the area the threshold amplifier's loop would take, so the fold settles within
* about a microsecond of a short. Until the fold has lowered the threshold, the excess that
* drives the comparison node and the catch on ss at -40 C (where the pass device gives only
* 1.8 times the limit into a short) is small.
xnfc VSS fold_out VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold current, (2 VREF - VOUT) over 1.2 Mohm, none above VOUT = 2 VREF
xnfs fold_diode fold_out fold_clamp VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold clamp at about the bias copy's 0.25 uA
* Unclamped, a VOUT below ground folds the threshold to nothing, and with a constant-current
* load the operating point then finds the pass device off and VOUT at -2 V.
xnfl fold_clamp bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd fold_diode fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpff1 fold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpff2 fold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpff3 fold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpff4 fold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpff5 fold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rf, fold to VOUT
xrf1 VOUT rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrf10 rf9 fold VSS sky130_fd_pr__res_high_po w=0.35 l=120

* Rg, fold to VSS
xrg1 fold rg1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg2 rg1 rg2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg3 rg2 rg3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg4 rg3 rg4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg5 rg4 rg5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg6 rg5 rg6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg7 rg6 rg7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg8 rg7 rg8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg9 rg8 rg9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg10 rg9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* a fifth of the fold current taken from the threshold
xpfk threshold fold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparison node, the limit loop's dominant pole
* It rests just above LIM's threshold and falls once the sensed current exceeds the threshold.
* The capacitor goes to VIN, so the LIM driver's VSG ignores VIN. Tied to VSS, the pass
* current's ripple on VIN closed a second path round the core's X and GATE peak near 7 MHz.
* lvt, so the 0.6 V of VSG while limiting keeps it in inversion. With its well on the node
* instead, the operating point of the loop bench failed at every corner.
* l=2, since the kit's lvt model at longer lengths loses its current above 160 C
xpcmp VIN compare VIN VIN sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=34.8 as=37.7 pd=251 ps=273.5

* LIM drive, mirrored 1:1 into the core's NMOS on X
* w=4 l=2 like the replica xpr, which sets its rest
xpl LIM compare lim_source VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LIM cap at 12 uA, twice the core's 6 uA tail, both copies of one bias
* LIM needs only to outweigh the tail on X. Uncapped, a comparison node driven past that point
* sank tens of uA from X, GATE went to VIN and the pass device shut off for microseconds, and
* the current came back above 1.5 times the limit on leaving offset test (ss at 85 C).
* 48 fingers of the bias diode's w=1, l=2. Its gate is fed through one resistor unit, because
* LIM's swing on this wide device's drain, coupled into IBIAS_LIM, stopped the transient of a
* 1 ms VIN ramp on ss at -40 C ("timestep too small" at the bias core).
xplc lim_source lim_cap_gate VIN VIN sky130_fd_pr__pfet_01v8 w=48 l=2 nf=48 ad=6.96 as=7.25 pd=55.92 ps=57.21
xrlc IBIAS_LIM lim_cap_gate VSS sky130_fd_pr__res_high_po w=0.35 l=120
xnl LIM LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparison node rest
* xpr copies the LIM driver at a fourteenth of the NMOS bias (11 nA to 23 nA by corner) and
* the follower xprg closes its loop. The clamp xpcl copies xprg, so the node rests where the
* driver carries the replica's current. The replica's drain sits two VSG below VIN rather
* than one, because subthreshold current grows with VSD and xpl sees over 1 V.
xpr rest_low rest VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr1 rest_low bias_n nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 nr1 bias_n nr2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 nr2 bias_n nr3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr4 nr3 bias_n nr4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr5 nr4 bias_n nr5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr6 nr5 bias_n nr6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr7 nr6 bias_n nr7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr8 nr7 bias_n nr8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr9 nr8 bias_n nr9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr10 nr9 bias_n nr10 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr11 nr10 bias_n nr11 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr12 nr11 bias_n nr12 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr13 nr12 bias_n nr13 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr14 nr13 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xpri is one finger of the threshold copy xptk, a quarter of its current, and xprg a quarter
* of the clamp xpcl, so the two followers run at one current density. One finger keeps the
* gate load on threshold_diode, and with it the threshold loop's phase, near where it was.
xpri rest threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprg VSS rest_low rest rest sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rest clamp, four units of xprg, which takes xptk's current at rest
xpcl VSS rest_low compare compare sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* short catch
* A short leaves the comparison node's own excess current at a few hundred nA, which slews
* the node too slowly in the first microseconds. The catch copies the sensed current through
* a stack of eleven diode units, 1.1 times as long as the comparison copy's, against one copy
* of xptk. Above 1.1 times the limit the excess is rectified by xpqd, scaled by 64 and capped
* by xnql near 6 uA, and discharges the node. At and below the limit it carries nothing, so
* the node's capacitor stays the dominant pole of the limit loop. 1.1 times sits several
* sigma of the two copies' mismatch above the limit.
* The threshold copy folds with the threshold, so the catch acts at 1.1 times the folded limit.
xnq1 catch_low sense catch1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq2 catch1 sense catch2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq3 catch2 sense catch3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq4 catch3 sense catch4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq5 catch4 sense catch5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq6 catch5 sense catch6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq7 catch6 sense catch7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq8 catch7 sense catch8 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq9 catch8 sense catch9 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq10 catch9 sense catch10 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq11 catch10 sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascoded like the comparison copy
xnqc catch bias_cascode catch_low VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The threshold copy is cascoded by an lvt PMOS on threshold_diode, so that its own wide
* drain stays off the catch node, and the rectifier and its mirror are narrow and short:
* the node swings a PMOS VSG on an excess of a few tens of nA, so its capacitance sets the
* catch's delay.
xptq catch_high threshold_diode VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xptqc catch threshold_diode catch_high VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqd catch catch VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqm1 catch_mirror catch VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqm2 catch_mirror catch VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqm3 catch_mirror catch VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqm4 catch_mirror catch VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqd catch_mirror catch_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnqm catch_sink catch_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=16 ad=1.16 as=1.31 pd=13.16 ps=14.8
* w=2 l=2 fingers: as w=6 l=1 nf=6 it fell in a model bin with a negative saturation velocity
* at -40 C, which the kit's parameter check rejects and ngspice, with the check off, ran anyway
xnql compare bias_n catch_sink VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=16.32

.ends ldo_limit
