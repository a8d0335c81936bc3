* ldo_switches: test-mode transmission gates, open in normal mode

.subckt ldo_switches VIN VSS TAP FB VOUT GATE TIE OFF

* local complements
xtieb_p TIEB TIE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtieb_n TIEB TIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffb_p OFFB OFF VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb_n OFFB OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap to FB, closed in normal mode
* a few kohm in series with 30 kohm of divider keeps the FB pole where it was
xtap_n TAP TIEB FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_p TAP TIE FB VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VOUT to FB, closed in offset test
* at VIN 1.6 V the NMOS is nearly off with 1.2 V on it, so the PMOS carries the switch
xtie_n VOUT TIE FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtie_p VOUT TIEB FB VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VIN to GATE, closed in quiescent test
* sized to lift the pass gate in well under 1 us against the stage-2 load
xoff_n VIN OFF GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_p VIN OFFB GATE VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* test-mode bleed, about 50 uA at VOUT 0.6 V
* With no load at 85 C the pass device leaks more than the divider draws, and in offset
* test VOUT would float above VREF by up to 0.3 V. The bleed gives the loop a current to regulate.
xbleed_r VOUT bleed VSS sky130_fd_pr__res_high_po w=1 l=36
xbleed_n bleed TIE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ldo_switches
