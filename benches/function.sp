Vismil function bench: power-up, reset, keyed offset test and exit with the controller at 1 mA
.include circuits/vismil.spice

.param iload=1m
.param esr=1m

xdut vin 0 vref vout tie off bias_ok trst_n vismil

* supply ramp and reference
vsup vsup 0 pwl(0 0 20u {vdd})
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

* load, switched on once VIN is up
cout vout nesr 1u
resr nesr 0 {esr}
iload vout 0 pwl(0 0 30u 0 40u {iload})

* tester
* tclk runs at 1 MHz from 85 us. trst_n, tsel and tdi change on its falling edges, and
* frames go LSB first.
vclk tclk_s 0 pulse(0 {vdd} 85.5u 5n 5n 495n 1u)
vtrst trst_s 0 pwl(0 0 80u 0 80.005u {vdd})
vsel tsel_s 0 pwl(0 0 90u 0 90.005u {vdd} 114u {vdd} 114.005u 0
+ 200u 0 200.005u {vdd} 224u {vdd} 224.005u 0
+ 1000u 0 1000.005u {vdd} 1024u {vdd} 1024.005u 0
+ 1100u 0 1100.005u {vdd} 1124u {vdd} 1124.005u 0
+ 1150u 0 1150.005u {vdd} 1174u {vdd} 1174.005u 0)
* 0x5AC35B at 90 us (one key bit wrong), 0x5AC35A at 200 us (offset test), 0x00C35A at 1000 us
* (normal), 0xA5C35A at 1100 us (quiescent test) and 0x00C35A at 1150 us (normal)
vdi tdi_s 0 pwl(0 0
+ 90u 0 90.005u {vdd} 92u {vdd} 92.005u 0 93u 0 93.005u {vdd} 95u {vdd} 95.005u 0
+ 96u 0 96.005u {vdd} 97u {vdd} 97.005u 0 98u 0 98.005u {vdd} 100u {vdd} 100.005u 0
+ 104u 0 104.005u {vdd} 106u {vdd} 106.005u 0 107u 0 107.005u {vdd} 108u {vdd} 108.005u 0
+ 109u 0 109.005u {vdd} 111u {vdd} 111.005u 0 112u 0 112.005u {vdd} 113u {vdd} 113.005u 0
+ 201u 0 201.005u {vdd} 202u {vdd} 202.005u 0 203u 0 203.005u {vdd} 205u {vdd} 205.005u 0
+ 206u 0 206.005u {vdd} 207u {vdd} 207.005u 0 208u 0 208.005u {vdd} 210u {vdd} 210.005u 0
+ 214u 0 214.005u {vdd} 216u {vdd} 216.005u 0 217u 0 217.005u {vdd} 218u {vdd} 218.005u 0
+ 219u 0 219.005u {vdd} 221u {vdd} 221.005u 0 222u 0 222.005u {vdd} 223u {vdd} 223.005u 0
+ 1001u 0 1001.005u {vdd} 1002u {vdd} 1002.005u 0 1003u 0 1003.005u {vdd} 1005u {vdd} 1005.005u 0
+ 1006u 0 1006.005u {vdd} 1007u {vdd} 1007.005u 0 1008u 0 1008.005u {vdd} 1010u {vdd} 1010.005u 0
+ 1014u 0 1014.005u {vdd} 1016u {vdd} 1016.005u 0
+ 1101u 0 1101.005u {vdd} 1102u {vdd} 1102.005u 0 1103u 0 1103.005u {vdd} 1105u {vdd} 1105.005u 0
+ 1106u 0 1106.005u {vdd} 1107u {vdd} 1107.005u 0 1108u 0 1108.005u {vdd} 1110u {vdd} 1110.005u 0
+ 1114u 0 1114.005u {vdd} 1117u {vdd} 1117.005u 0 1118u 0 1118.005u {vdd} 1119u {vdd} 1119.005u 0
+ 1121u 0 1121.005u {vdd} 1122u {vdd} 1122.005u 0 1123u 0 1123.005u {vdd} 1124u {vdd} 1124.005u 0
+ 1151u 0 1151.005u {vdd} 1152u {vdd} 1152.005u 0 1153u 0 1153.005u {vdd} 1155u {vdd} 1155.005u 0
+ 1156u 0 1156.005u {vdd} 1157u {vdd} 1157.005u 0 1158u 0 1158.005u {vdd} 1160u {vdd} 1160.005u 0
+ 1164u 0 1164.005u {vdd} 1166u {vdd} 1166.005u 0)
rclk tclk_s tclk 1k
rtrst trst_s trst_n 1k
rsel tsel_s tsel 1k
rdi tdi_s tdi 1k
ctclk tclk 0 10f
ctrst trst_n 0 10f
ctsel tsel 0 10f
ctdi tdi 0 10f

* controller
areceive [tclk trst_n tsel tdi bias_ok] [tclk_c trst_c tsel_c tdi_c bias_ok_c] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [tclk_c trst_c tsel_c tdi_c bias_ok_c] [tie_c off_c] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vismil_ctrl.vvp"]
adrive [tie_c off_c] [tie_i off_i] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output drivers on VIN, so TIE and OFF follow it during the ramp
xtie1 tie_i 0 0 vin vin tie_b sky130_fd_sc_hd__inv_1
xtie2 tie_b 0 0 vin vin tie sky130_fd_sc_hd__inv_1
xoff1 off_i 0 0 vin vin off_b sky130_fd_sc_hd__inv_1
xoff2 off_b 0 0 vin vin off sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vout) v(vref) v(tie) v(off) v(xdut.ccw)
tran 1u 1.5m

* normal mode after reset and the rejected frame
meas tran vout_normal avg v(vout) from=180u to=200u
meas tran tie_normal_v avg v(tie) from=180u to=200u

* offset test, settled
let offset = v(vout) - v(vref)
meas tran offset_test avg offset from=950u to=1000u
meas tran tie_test_v avg v(tie) from=950u to=1000u
let test_offset_mv = 1000 * abs(offset_test)

* normal mode again, then a short quiescent test
meas tran ccw_min_offset_v min v(xdut.ccw) from=1024u to=1100u
meas tran vout_after_offset avg v(vout) from=1080u to=1100u
meas tran off_test_v avg v(off) from=1150u to=1170u
meas tran ccw_min_quiescent_v min v(xdut.ccw) from=1174u to=1500u
meas tran ccw_min_v min v(xdut.ccw) from=1024u to=1500u
meas tran vout_after avg v(vout) from=1480u to=1500u

* no quiescent test outside its frame
meas tran off_max_v max v(off) from=20u to=1124u

echo "vout_v = $&vout_normal"
echo "test_offset_mv = $&test_offset_mv"
echo "ccw_min_v = $&ccw_min_v"
echo "vout_after_v = $&vout_after"
.endc
.end
