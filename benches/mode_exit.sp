Vismil mode-exit bench: quiescent test after a long hold, offset test, and a late VREF
.include circuits/vismil.spice

.param iload=1m

* 1e12 ohm from every node to ground, at most 2 pA a node: with four regulators in one
* matrix, nodes that carry almost no current at -40 C cut ngspice's steps so far that a run
* on ss at -40 C (one version of the limit's catch) did not end in 15 minutes, where each
* regulator alone ran in 8 s
.option rshunt=1e12

* four regulators, each on its own supply so that each inrush is read alone
xquiet q_vin 0 q_vref q_vout q_tie q_off q_bias_ok q_trst_n vismil
xoffset o_vin 0 o_vref o_vout o_tie o_off o_bias_ok o_trst_n vismil
xlate r_vin 0 r_vref r_vout r_tie r_off r_bias_ok r_trst_n vismil
xlimit l_vin 0 l_vref l_vout l_tie l_off l_bias_ok l_trst_n vismil

* supplies: up from the start, the late-VREF one ramped from 0 V in 10 us
vsup_q q_sup 0 {vdd}
rsup_q q_sup q_vin 50m
vsup_o o_sup 0 {vdd}
rsup_o o_sup o_vin 50m
vsup_r r_sup 0 pwl(0 0 10u {vdd})
rsup_r r_sup r_vin 50m
vsup_l l_sup 0 {vdd}
rsup_l l_sup l_vin 50m

* reference, the late one arriving 200 us after VIN
vref_src vref_s 0 0.6
rref_q vref_s q_vref 1k
rref_o vref_s o_vref 1k
rref_l vref_s l_vref 1k
vref_late vref_late 0 pwl(0 0 200u 0 201u 0.6)
rref_r vref_late r_vref 1k

* quiescent test from the operating point, so VOUT has decayed to ground, released at 20 us
voff_q q_off_d 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
roff_q q_off_d q_off 5k
vtie_q q_tie_d 0 0
rtie_q q_tie_d q_tie 5k

* offset test from the operating point, VOUT at VREF, released at 20 us
vtie_o o_tie_d 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rtie_o o_tie_d o_tie 5k
voff_o o_off_d 0 0
roff_o o_off_d o_off 5k

* normal mode on the other two
vtie_r r_tie_d 0 0
rtie_r r_tie_d r_tie 5k
voff_r r_off_d 0 0
roff_r r_off_d r_off 5k
vtie_l l_tie_d 0 0
rtie_l l_tie_d l_tie 5k
voff_l l_off_d 0 0
roff_l l_off_d l_off 5k

* loads: 12 kohm after the long hold, iload on the others
* The electronic loads draw their full current from 0.1 V up, so they never drive VOUT
* below ground while the pass device is off.
cout_q q_vout q_esr 1u
resr_q q_esr 0 1m
rload_q q_vout 0 12k
cout_o o_vout o_esr 1u
resr_o o_esr 0 1m
bload_o o_vout 0 i = {iload} * min(1, max(0, v(o_vout) / 0.1))
cout_r r_vout r_esr 1u
resr_r r_esr 0 1m
bload_r r_vout 0 i = {iload} * min(1, max(0, v(r_vout) / 0.1))

* the limit at this corner: VOUT held at 1.1 V
vhold l_hold 0 1.1
rhold l_hold l_vout 0.1

.control
set num_threads=1
save v(q_vout) v(o_vout) v(r_vout) v(xquiet.ccw) v(xoffset.ccw) v(xlate.ccw)
+ vsup_q#branch vsup_o#branch vsup_r#branch vsup_l#branch
tran 0.1u 600u

* limit at VOUT 1.1 V, from the held regulator's supply current
meas tran isup_limit avg vsup_l#branch from=1u to=10u
let limit_ma = -1000 * isup_limit

* peak VIN current after the first 2 us of each event
let iq = -vsup_q#branch
let io = -vsup_o#branch
let ir = -vsup_r#branch
meas tran iq_peak max iq from=22u to=600u
meas tran io_peak max io from=22u to=600u
meas tran ir_peak max ir from=203u to=600u
let quiescent_exit_ma = 1000 * iq_peak
let offset_exit_ma = 1000 * io_peak
let late_vref_ma = 1000 * ir_peak
let peak_ratio_quiescent = quiescent_exit_ma / limit_ma
let peak_ratio_offset = offset_exit_ma / limit_ma
let peak_ratio_late = late_vref_ma / limit_ma

* lowest voltage of Cc's well plate after each event
meas tran q_ccw_min min v(xquiet.ccw) from=20u to=600u
meas tran o_ccw_min min v(xoffset.ccw) from=20u to=600u
meas tran r_ccw_min min v(xlate.ccw) from=200u to=600u

* VOUT before each event, and back in normal mode at the end
meas tran q_vout_held find v(q_vout) at=19u
meas tran o_vout_held find v(o_vout) at=19u
meas tran q_vout_end avg v(q_vout) from=550u to=600u
meas tran o_vout_end avg v(o_vout) from=550u to=600u
meas tran r_vout_end avg v(r_vout) from=550u to=600u
meas tran q_vout_peak max v(q_vout) from=20u to=600u
meas tran o_vout_peak max v(o_vout) from=20u to=600u
meas tran r_vout_peak max v(r_vout) from=200u to=600u

echo "limit_ma = $&limit_ma"
echo "quiescent_exit_ma = $&quiescent_exit_ma"
echo "offset_exit_ma = $&offset_exit_ma"
echo "late_vref_ma = $&late_vref_ma"
echo "quiescent_exit_ratio = $&peak_ratio_quiescent"
echo "offset_exit_ratio = $&peak_ratio_offset"
echo "late_vref_ratio = $&peak_ratio_late"
echo "vout_held_v = $&q_vout_held"
echo "vout_held_v = $&o_vout_held"
echo "ccw_min_v = $&q_ccw_min"
echo "ccw_min_v = $&o_ccw_min"
echo "ccw_min_v = $&r_ccw_min"
echo "vout_v = $&q_vout_end"
echo "vout_v = $&o_vout_end"
echo "vout_v = $&r_vout_end"
echo "vout_peak_v = $&q_vout_peak"
echo "vout_peak_v = $&o_vout_peak"
echo "vout_peak_v = $&r_vout_peak"
.endc
.end
