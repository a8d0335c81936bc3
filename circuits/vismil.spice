* vismil: the regulator's seven blocks with estimated wire loads

* Cc's well to substrate, the kit's n-well diode (not the deep n-well one)
* Magic extracts no device for this junction, so it sits beside the drawn core, sized as the
* drawn well. The loop and core benches place it the same way.
.subckt ldo_core_well VSS CCW
xdw VSS CCW sky130_fd_pr__model__parasitic__diode_pd2nw area=3123 perim=226
.ends ldo_core_well

.subckt vismil VIN VSS VREF VOUT TIE OFF BIAS_OK TRST_N

xbias VIN VSS IBIAS IBIAS_LIM IBIAS_TSD BIAS_OK ldo_bias
xcore VIN VSS VREF FB GATE IBIAS OFFQ CCW LIM SS ldo_core

* Cc's well junction
xwell VSS CCW ldo_core_well
xpass VIN GATE VOUT ISNS ldo_pass
xdivider VOUT TAP VSS ldo_divider
xswitches VIN VSS TAP FB VOUT GATE TIE OFFQ ldo_switches

* protection: OFFQ is OFF, over-temperature or a bias not yet running, and drives the force-off path
xlimit VIN VSS VOUT ISNS VREF IBIAS_LIM LIM ldo_limit
xthermal VIN VSS VREF IBIAS_TSD OFF BIAS_OK OFFQ SS ldo_thermal

* open trst_n pin reads low, so the controller stays in normal mode
* two l=10 in series: a single w=0.42 l=20 falls in a model bin that stops the run on ss
xtrst_pd1 TRST_N VIN trst_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrst_pd2 trst_mid VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
* The loop bench repeats this level with FB split for its injection; a change here goes there too.
cw_gate GATE VSS 30f
cw_fb FB VSS 10f
cw_tap TAP VSS 10f
cw_ibias IBIAS VSS 10f
cw_vout VOUT VSS 50f
cw_isns ISNS VSS 20f
cw_lim LIM VSS 10f
cw_ss SS VSS 10f
cw_offq OFFQ VSS 20f
cw_ibias_lim IBIAS_LIM VSS 10f
cw_ibias_tsd IBIAS_TSD VSS 10f

.ends vismil
