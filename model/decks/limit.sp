Vismil model: current limit at rest, LIM with the sense device's share of a 1 mA load
.include circuits/vismil.spice

xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xlimit vin 0 vout isns vref ibias_lim lim ldo_limit

vin vin 0 {supply}
vref vref 0 0.6
vout vout 0 1.2
isns vin isns {sense}

.control
set num_threads=1
op
let lim_v = v(lim)
let lim_na = 1e9 * @m.xlimit.xnl.msky130_fd_pr__nfet_01v8[id]
echo "lim_v = $&lim_v"
echo "lim_na = $&lim_na"
.endc
.end
