Vismil thermal restart bench: below the release point from the tripped state
.include circuits/vismil.spice

xdut vin 0 vref vout tie off bias_ok trst_n vismil

vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k

vtie tie_d 0 0
rtie tie_d tie 5k
voff off_d 0 0
roff off_d off 5k

* 1 mA at 1.2 V
cout vout nesr 1u
resr nesr 0 1m
rload vout 0 1.2k

* comparator held tripped through the operating point, as above the trip point, and released at t = 0
.ic v(xdut.xthermal.hot)={vdd} v(xdut.xthermal.cool)=0

.control
set num_threads=1
save v(vin) v(vout) v(xdut.offq) v(xdut.ss) v(xdut.gate) v(xdut.ccw) i(vsup)
+ @m.xdut.xthermal.xpb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xthermal.xpe.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xthermal.xpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xthermal.xpt.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xthermal.xpl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xthermal.xpss1.msky130_fd_pr__pfet_01v8[id]
tran 1u 1m

meas tran vout_v avg v(vout) from=0.95m to=1m
meas tran vout_peak_v max v(vout)
meas tran isup_min min i(vsup) from=2u to=1m
let ipeak_ma = -1e3 * isup_min
meas tran ccw_min_v min v(xdut.ccw)
* the block's supply, settled: bias diode, copies and ramp
let iblock = @m.xdut.xthermal.xpb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xthermal.xpe.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xthermal.xpr.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xthermal.xpt.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xthermal.xpl.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xthermal.xpss1.msky130_fd_pr__pfet_01v8[id]
meas tran iblock_avg avg iblock from=0.95m to=1m
let iblock_ua = 1e6 * abs(iblock_avg)
meas tran vout_start_v find v(vout) at=0
meas tran ss_start_v find v(xdut.ss) at=0
echo "vout_v = $&vout_v"
echo "vout_peak_v = $&vout_peak_v"
echo "ipeak_ma = $&ipeak_ma"
echo "ccw_min_v = $&ccw_min_v"
echo "iblock_ua = $&iblock_ua"
echo "vout_start_v = $&vout_start_v"
echo "ss_start_v = $&ss_start_v"
.endc
.end
