Vismil start-up bench: VIN ramps of 10 us and 1 ms from 0 V with trst_n open
* 1e12 ohm from every node to ground, at most 2 pA a node: with two regulators in one matrix,
* nodes that carry almost no current at -40 C cut ngspice's steps so far that a run on sf at
* -40 C and 1.6 V did not end in 5 minutes; with the shunt it ends in 80 s
.option rshunt=1e12
.include circuits/vismil.spice

.param iload=20m
.param esr=1m
.param constant=0

* two regulators, one for each ramp, each with its own controller
xfast fast_vin 0 fast_vref fast_vout fast_tie fast_off fast_bias_ok fast_trst_n vismil
xslow slow_vin 0 slow_vref slow_vout slow_tie slow_off slow_bias_ok slow_trst_n vismil

* supply ramps
vsup_fast fast_sup 0 pwl(0 0 10u {vdd})
rsup_fast fast_sup fast_vin 50m
vsup_slow slow_sup 0 pwl(0 0 1m {vdd})
rsup_slow slow_sup slow_vin 50m

* reference
vref_src vref_s 0 0.6
rref_fast vref_s fast_vref 1k
rref_slow vref_s slow_vref 1k

* loads, resistive or, with constant=1, constant current
* The electronic load draws its full current from 0.1 V up and falls to zero at 0 V,
* so that it never pulls VOUT below ground before the pass device turns on.
cout_fast fast_vout fast_esr 1u
resr_fast fast_esr 0 {esr}
cout_slow slow_vout slow_esr 1u
resr_slow slow_esr 0 {esr}
rload_fast fast_vout 0 {constant ? 1e12 : 1.2/iload}
rload_slow slow_vout 0 {constant ? 1e12 : 1.2/iload}
bload_fast fast_vout 0 i = {constant*iload} * min(1, max(0, v(fast_vout) / 0.1))
bload_slow slow_vout 0 i = {constant*iload} * min(1, max(0, v(slow_vout) / 0.1))

* trst_n pins open, with only their pin capacitance
ctrst_fast fast_trst_n 0 10f
ctrst_slow slow_trst_n 0 10f

* tester
* After both ramps it shifts in the offset-test frame (0x5AC35A, LSB first), which the
* open trst_n must keep out.
vclk tclk_s 0 pulse(0 {vdd} 1550.5u 5n 5n 495n 1u)
vsel tsel_s 0 pwl(0 0 1600u 0 1600.005u {vdd} 1624u {vdd} 1624.005u 0)
vdi tdi_s 0 pwl(0 0
+ 1601u 0 1601.005u {vdd} 1602u {vdd} 1602.005u 0 1603u 0 1603.005u {vdd} 1605u {vdd} 1605.005u 0
+ 1606u 0 1606.005u {vdd} 1607u {vdd} 1607.005u 0 1608u 0 1608.005u {vdd} 1610u {vdd} 1610.005u 0
+ 1614u 0 1614.005u {vdd} 1616u {vdd} 1616.005u 0 1617u 0 1617.005u {vdd} 1618u {vdd} 1618.005u 0
+ 1619u 0 1619.005u {vdd} 1621u {vdd} 1621.005u 0 1622u 0 1622.005u {vdd} 1623u {vdd} 1623.005u 0)
rclk tclk_s tclk 1k
rsel tsel_s tsel 1k
rdi tdi_s tdi 1k
ctclk tclk 0 10f
ctsel tsel 0 10f
ctdi tdi 0 10f

* controllers
* ngspice runs one Icarus image per simulation, so one wrapper holds both controllers.
areceive [tclk tsel tdi fast_trst_n fast_bias_ok slow_trst_n slow_bias_ok]
+ [tclk_c tsel_c tdi_c fast_trst_c fast_bias_ok_c slow_trst_c slow_bias_ok_c] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [tclk_c tsel_c tdi_c fast_trst_c fast_bias_ok_c slow_trst_c slow_bias_ok_c]
+ [fast_tie_c fast_off_c slow_tie_c slow_off_c] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_pair.vvp"]
adrive [fast_tie_c fast_off_c slow_tie_c slow_off_c] [fast_tie_i fast_off_i slow_tie_i slow_off_i] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output drivers, each from its own VIN
xfast_tie1 fast_tie_i 0 0 fast_vin fast_vin fast_tie_b sky130_fd_sc_hd__inv_1
xfast_tie2 fast_tie_b 0 0 fast_vin fast_vin fast_tie sky130_fd_sc_hd__inv_1
xfast_off1 fast_off_i 0 0 fast_vin fast_vin fast_off_b sky130_fd_sc_hd__inv_1
xfast_off2 fast_off_b 0 0 fast_vin fast_vin fast_off sky130_fd_sc_hd__inv_1
xslow_tie1 slow_tie_i 0 0 slow_vin slow_vin slow_tie_b sky130_fd_sc_hd__inv_1
xslow_tie2 slow_tie_b 0 0 slow_vin slow_vin slow_tie sky130_fd_sc_hd__inv_1
xslow_off1 slow_off_i 0 0 slow_vin slow_vin slow_off_b sky130_fd_sc_hd__inv_1
xslow_off2 slow_off_b 0 0 slow_vin slow_vin slow_off sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(fast_vout) v(fast_tie) v(fast_off) v(slow_vout) v(slow_tie) v(slow_off) v(xfast.ccw) v(xslow.ccw)
tran 1u 1.8m

* VOUT after each ramp, then after the frame
meas tran fast_vout_v avg v(fast_vout) from=1450u to=1550u
meas tran slow_vout_v avg v(slow_vout) from=1550u to=1600u
meas tran fast_after_v avg v(fast_vout) from=1750u to=1800u
meas tran slow_after_v avg v(slow_vout) from=1750u to=1800u
meas tran fast_peak_v max v(fast_vout)
meas tran slow_peak_v max v(slow_vout)
meas tran fast_rise_time when v(fast_vout)=1.17 rise=1
let fast_rise_us = 1e6 * fast_rise_time

* Cc's well plate, pulled below ground as GATE falls on leaving force-off
meas tran fast_ccw_min_v min v(xfast.ccw)
meas tran slow_ccw_min_v min v(xslow.ccw)

* TIE and OFF over the whole run, ramps included
meas tran fast_tie_max_v max v(fast_tie)
meas tran fast_off_max_v max v(fast_off)
meas tran slow_tie_max_v max v(slow_tie)
meas tran slow_off_max_v max v(slow_off)

* TIE and OFF once VIN is up, through the frame and after it
* At 100 uA VOUT falls less than 20 mV in the 150 us after an accepted frame, so these
* levels, not VOUT, show a frame that got through at light load.
let fast_tie_level = abs(v(fast_tie))
let fast_off_level = abs(v(fast_off))
let slow_tie_level = abs(v(slow_tie))
let slow_off_level = abs(v(slow_off))
meas tran fast_tie_low max fast_tie_level from=50u to=1800u
meas tran fast_off_low max fast_off_level from=50u to=1800u
meas tran slow_tie_low max slow_tie_level from=1550u to=1800u
meas tran slow_off_low max slow_off_level from=1550u to=1800u

echo "vout_v = $&fast_vout_v"
echo "vout_v = $&slow_vout_v"
echo "vout_v = $&fast_after_v"
echo "vout_v = $&slow_after_v"
echo "vout_peak_v = $&fast_peak_v"
echo "vout_peak_v = $&slow_peak_v"
echo "fast_rise_us = $&fast_rise_us"
echo "ccw_min_v = $&fast_ccw_min_v"
echo "ccw_min_v = $&slow_ccw_min_v"
echo "tie_max_v = $&fast_tie_max_v"
echo "tie_max_v = $&slow_tie_max_v"
echo "off_max_v = $&fast_off_max_v"
echo "off_max_v = $&slow_off_max_v"
echo "control_low_v = $&fast_tie_low"
echo "control_low_v = $&fast_off_low"
echo "control_low_v = $&slow_tie_low"
echo "control_low_v = $&slow_off_low"

* waveforms for the datasheet plot
wrdata startup.txt v(fast_vout) v(fast_tie) v(fast_off) v(slow_vout) v(slow_tie) v(slow_off)
.endc
.end
