* ldo_limit: foldback current limit

.subckt ldo_limit VIN VSS VOUT ISNS VREF IBIAS_LIM LIM

* bias diode, ldo_bias sinks 1 uA
* w=1 fingers like its copies, since a w=4 device sits in another model bin and copies 2:1 wrong
xpb IBIAS_LIM IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* NMOS bias, 0.25 uA, with the comparison copy's cascode bias stacked on top
* lvt on top keeps the stack under a VIN of 1.6 V on ss_cold
xpbn bias_cascode IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbc bias_cascode bias_cascode bias_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* sense cascode, own well on ISNS for the least VSG
* wide, since it carries 0.6 mA at the limit with its gate no lower than the pair's tail
xpcas sense cascode_gate ISNS ISNS sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78

* sense diode and the 1:2400 copy into the comparison node
* The copy is ten diode units in series, in effect one device ten units long, so that its
* 0.25 uA at the limit matches to about 1% where a single unit spread the limit by about 7%.
* The stack carries about 16% less than a tenth of a unit, so the diode has 200 units, not 240.
* The copy is cascoded to near the diode's VDS. Uncascoded, its drain follows VIN less a
* PMOS VSG, and DIBL moved the ratio by about 10% between 1.6 V and 1.8 V.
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
xncas compare bias_cascode compare_low VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xnfc VSS fold_out VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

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
* It rests at VIN and falls once the sensed current exceeds the threshold.
* The capacitor goes to VIN, so the LIM driver's VSG ignores VIN. Tied to VSS, the pass
* current's ripple on VIN closed a second path round the core's X and GATE peak near 7 MHz.
* lvt, so the 0.6 V of VSG while limiting keeps it in inversion. With its well on the node
* instead, the operating point of the loop bench failed at every corner.
* l=2, since the kit's lvt model at longer lengths loses its current above 160 C
xpcmp VIN compare VIN VIN sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=34.8 as=37.7 pd=251 ps=273.5

* LIM drive, mirrored 1:1 into the core's NMOS on X
xpl LIM compare VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl LIM LIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_limit
