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
* electronic load, its full current from 0.1 V up, so that it never drives VOUT below
* ground while the force-off path holds the pass device off
vload load 0 pwl(0 0 30u 0 40u {iload})
bload vout 0 i = v(load) * min(1, max(0, v(vout) / 0.1))

* tester
* tclk runs at 1 MHz from 85 us. trst_n, tsel and tdi change on its falling edges, and
* frames go LSB first.
vclk tclk_s 0 pulse(0 {vdd} 85.5u 5n 5n 495n 1u)
vtrst trst_s 0 pwl(0 0 80u 0 80.005u {vdd})
vsel tsel_s 0 pwl(0 0 90u 0 90.005u {vdd} 114u {vdd} 114.005u 0
+ 700u 0 700.005u {vdd} 724u {vdd} 724.005u 0
+ 1500u 0 1500.005u {vdd} 1524u {vdd} 1524.005u 0
+ 1700u 0 1700.005u {vdd} 1724u {vdd} 1724.005u 0
+ 1750u 0 1750.005u {vdd} 1774u {vdd} 1774.005u 0)
* 0x5AC35B at 90 us (one key bit wrong), 0x5AC35A at 700 us (offset test), 0x00C35A at 1500 us
* (normal), 0xA5C35A at 1700 us (quiescent test) and 0x00C35A at 1750 us (normal)
vdi tdi_s 0 pwl(0 0
+ 90u 0 90.005u {vdd} 92u {vdd} 92.005u 0 93u 0 93.005u {vdd} 95u {vdd} 95.005u 0
+ 96u 0 96.005u {vdd} 97u {vdd} 97.005u 0 98u 0 98.005u {vdd} 100u {vdd} 100.005u 0
+ 104u 0 104.005u {vdd} 106u {vdd} 106.005u 0 107u 0 107.005u {vdd} 108u {vdd} 108.005u 0
+ 109u 0 109.005u {vdd} 111u {vdd} 111.005u 0 112u 0 112.005u {vdd} 113u {vdd} 113.005u 0
+ 701u 0 701.005u {vdd} 702u {vdd} 702.005u 0 703u 0 703.005u {vdd} 705u {vdd} 705.005u 0
+ 706u 0 706.005u {vdd} 707u {vdd} 707.005u 0 708u 0 708.005u {vdd} 710u {vdd} 710.005u 0
+ 714u 0 714.005u {vdd} 716u {vdd} 716.005u 0 717u 0 717.005u {vdd} 718u {vdd} 718.005u 0
+ 719u 0 719.005u {vdd} 721u {vdd} 721.005u 0 722u 0 722.005u {vdd} 723u {vdd} 723.005u 0
+ 1501u 0 1501.005u {vdd} 1502u {vdd} 1502.005u 0 1503u 0 1503.005u {vdd} 1505u {vdd} 1505.005u 0
+ 1506u 0 1506.005u {vdd} 1507u {vdd} 1507.005u 0 1508u 0 1508.005u {vdd} 1510u {vdd} 1510.005u 0
+ 1514u 0 1514.005u {vdd} 1516u {vdd} 1516.005u 0
+ 1701u 0 1701.005u {vdd} 1702u {vdd} 1702.005u 0 1703u 0 1703.005u {vdd} 1705u {vdd} 1705.005u 0
+ 1706u 0 1706.005u {vdd} 1707u {vdd} 1707.005u 0 1708u 0 1708.005u {vdd} 1710u {vdd} 1710.005u 0
+ 1714u 0 1714.005u {vdd} 1717u {vdd} 1717.005u 0 1718u 0 1718.005u {vdd} 1719u {vdd} 1719.005u 0
+ 1721u 0 1721.005u {vdd} 1722u {vdd} 1722.005u 0 1723u 0 1723.005u {vdd} 1724u {vdd} 1724.005u 0
+ 1751u 0 1751.005u {vdd} 1752u {vdd} 1752.005u 0 1753u 0 1753.005u {vdd} 1755u {vdd} 1755.005u 0
+ 1756u 0 1756.005u {vdd} 1757u {vdd} 1757.005u 0 1758u 0 1758.005u {vdd} 1760u {vdd} 1760.005u 0
+ 1764u 0 1764.005u {vdd} 1766u {vdd} 1766.005u 0)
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
tran 1u 2.3m

* Frames take effect at 114.5 us (rejected), 724.5 us (offset test), 1524.5 us (normal),
* 1724.5 us (quiescent test) and 1774.5 us (normal). The soft start takes up to 0.4 ms after
* power-up and again after quiescent test, and after the offset-test exit the well of Cc
* takes about 100 us to recover, so VOUT is read 150 us or more after each.

* normal mode after reset and the rejected frame
meas tran vout_reset avg v(vout) from=680u to=700u

* offset test, settled
let offset = v(vout) - v(vref)
meas tran offset_test avg offset from=1450u to=1500u
let test_offset_mv = 1000 * abs(offset_test)

* normal mode after the offset test
meas tran vout_offset_exit avg v(vout) from=1680u to=1700u

* quiescent test, pass device off
meas tran isup_quiescent avg vsup#branch from=1740u to=1770u
let quiescent_test_ua = -1e6 * isup_quiescent

* normal mode after the quiescent test
meas tran vout_quiescent_exit avg v(vout) from=2250u to=2300u

* TIE low outside offset test, OFF low outside quiescent test
let tie_level = abs(v(tie))
let off_level = abs(v(off))
meas tran tie_before_offset max tie_level from=20u to=724u
meas tran tie_after_offset max tie_level from=1526u to=2300u
meas tran off_before_quiescent max off_level from=20u to=1724u
meas tran off_after_quiescent max off_level from=1776u to=2300u

* lowest well voltage of Cc after each exit
meas tran ccw_min_offset_v min v(xdut.ccw) from=1524u to=1724u
meas tran ccw_min_quiescent_v min v(xdut.ccw) from=1774u to=2300u
meas tran ccw_min_v min v(xdut.ccw) from=1524u to=2300u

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
