Vismil model: pass device drain current against gate voltage at VOUT 1.2 V
.include circuits/vismil.spice

xpass vin gate vout isns ldo_pass

vin vin 0 {supply}
.csparam gate_top={supply}
vgate gate 0 0
vout vout 0 1.2

* the limit's sense device, its drain held at VOUT as the limiter holds it
visns isns 0 1.2

.control
set num_threads=1
dc vgate 0 $&gate_top 2m
let id = i(vout)
wrdata pass.txt id
.endc
.end
