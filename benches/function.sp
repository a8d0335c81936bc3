Vismil function bench: power-up, reset, keyed offset and quiescent tests with the controller at 1 mA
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
+ 1200u 0 1200.005u {vdd} 1224u {vdd} 1224.005u 0
+ 1250u 0 1250.005u {vdd} 1274u {vdd} 1274.005u 0)
* 0x5AC35B at 90 us (one key bit wrong), 0x5AC35A at 200 us (offset test), 0x00C35A at 1000 us
* (normal), 0xA5C35A at 1200 us (quiescent test) and 0x00C35A at 1250 us (normal)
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
+ 1201u 0 1201.005u {vdd} 1202u {vdd} 1202.005u 0 1203u 0 1203.005u {vdd} 1205u {vdd} 1205.005u 0
+ 1206u 0 1206.005u {vdd} 1207u {vdd} 1207.005u 0 1208u 0 1208.005u {vdd} 1210u {vdd} 1210.005u 0
+ 1214u 0 1214.005u {vdd} 1217u {vdd} 1217.005u 0 1218u 0 1218.005u {vdd} 1219u {vdd} 1219.005u 0
+ 1221u 0 1221.005u {vdd} 1222u {vdd} 1222.005u 0 1223u 0 1223.005u {vdd} 1224u {vdd} 1224.005u 0
+ 1251u 0 1251.005u {vdd} 1252u {vdd} 1252.005u 0 1253u 0 1253.005u {vdd} 1255u {vdd} 1255.005u 0
+ 1256u 0 1256.005u {vdd} 1257u {vdd} 1257.005u 0 1258u 0 1258.005u {vdd} 1260u {vdd} 1260.005u 0
+ 1264u 0 1264.005u {vdd} 1266u {vdd} 1266.005u 0)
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
save v(vout) v(vref) v(tie) v(off) v(xdut.ccw) vsup#branch
tran 1u 1.5m

* Frames take effect at 114.5 us (rejected), 224.5 us (offset test), 1024.5 us (normal),
* 1224.5 us (quiescent test) and 1274.5 us (normal). After each exit the well of Cc takes
* about 100 us to recover, so VOUT is read 150 us or more after it.

* normal mode after reset and the rejected frame
meas tran vout_reset avg v(vout) from=180u to=200u

* offset test, settled
let offset = v(vout) - v(vref)
meas tran offset_test avg offset from=950u to=1000u
let test_offset_mv = 1000 * abs(offset_test)

* normal mode after the offset test
meas tran vout_offset_exit avg v(vout) from=1180u to=1200u

* quiescent test, pass device off
meas tran isup_quiescent avg vsup#branch from=1240u to=1270u
let quiescent_test_ua = -1e6 * isup_quiescent

* normal mode after the quiescent test
meas tran vout_quiescent_exit avg v(vout) from=1480u to=1500u

* TIE low outside offset test, OFF low outside quiescent test
let tie_level = abs(v(tie))
let off_level = abs(v(off))
meas tran tie_before_offset max tie_level from=20u to=224u
meas tran tie_after_offset max tie_level from=1026u to=1500u
meas tran off_before_quiescent max off_level from=20u to=1224u
meas tran off_after_quiescent max off_level from=1276u to=1500u

* lowest well voltage of Cc after each exit
meas tran ccw_min_offset_v min v(xdut.ccw) from=1024u to=1224u
meas tran ccw_min_quiescent_v min v(xdut.ccw) from=1274u to=1500u
meas tran ccw_min_v min v(xdut.ccw) from=1024u to=1500u

echo "vout_v = $&vout_reset"
echo "vout_v = $&vout_offset_exit"
echo "vout_v = $&vout_quiescent_exit"
echo "test_offset_mv = $&test_offset_mv"
echo "quiescent_test_ua = $&quiescent_test_ua"
echo "control_low_v = $&tie_before_offset"
echo "control_low_v = $&tie_after_offset"
echo "control_low_v = $&off_before_quiescent"
echo "control_low_v = $&off_after_quiescent"
echo "ccw_min_v = $&ccw_min_v"
.endc
.end
