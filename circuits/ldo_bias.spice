* ldo_bias: beta-multiplier bias with start-up and BIAS_OK

.subckt ldo_bias VIN VSS IBIAS IBIAS_LIM IBIAS_TSD BIAS_OK

* PMOS mirror, 1:1
xp1 nbias pbias VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 pbias pbias VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* NMOS pair 1:4
* W/L of 5 keeps the pair near weak inversion, where the current goes as kT/q over R
* and hardly depends on the NMOS process corner. L=4 limits DIBL, because the two
* sides sit at different drain voltages.
xn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xn2a pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xn2b pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xn2c pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xn2d pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* degeneration, 2 uA at tt with the headroom replica's current
xrb degen VSS VSS sky130_fd_pr__res_high_po w=1 l=60

* IBIAS sink into the core's PMOS diode
xnout IBIAS nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* 1 uA sinks for the current limit and the thermal sensor
xnlim IBIAS_LIM nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xntsd IBIAS_TSD nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* The pull-up is four l=15 devices in series. One long device would fall in the
* kit's l=8 to 20 um bin at w=0.42, whose pclm goes negative on the ss corners and
* stops the simulation. They are standard-threshold devices, because the lvt model at
* these lengths loses its current above 160 C and no operating point of the IP exists
* there, where the thermal shutdown must be shown.
xsup1 start VSS pullup1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsup2 pullup1 VSS pullup2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsup3 pullup2 VSS pullup3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsup4 pullup3 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuna start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsunb start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsu pbias start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* headroom replica
* headroom compares one more xn2 unit with a third of the branch current. Below
* about 1.2 V of VIN the mirror starves, xn2 falls into triode and the replica wins,
* so a trickle of current through a starved multiplier can't raise BIAS_OK.
xpd headroom pbias VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd headroom nbias degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnc headroom start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS_OK, start low and headroom high
xi1p running start VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n running start VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg1a stopped headroom VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1b stopped running VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1c stopped headroom stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1d stack running VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p BIAS_OK stopped VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n BIAS_OK stopped VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Newton starts from the bias running. BIAS_OK gates the force-off path of the whole IP,
* and from a guess with it low gmin and source stepping both fail.
.nodeset v(BIAS_OK)={vdd}

.ends ldo_bias
