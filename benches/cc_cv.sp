Vismil Cc C-V bench: gate-to-well bias -0.6 V to 1.2 V
* The device is the Cc of ldo_core. C is read as the gate current of a slow bias ramp,
* 1 V/ms, which keeps the device quasi-static.

* Cc as drawn: gate plate on top, n-well with its P+ ties as the bottom plate
xcc well gate well well sky130_fd_pr__pfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

vwell well 0 0
* the ramp starts 100 mV below the first row so that the row is past its start
vgate gate 0 pwl(0 -0.7 2m 1.3)

.control
set num_threads=1
save vgate#branch v(gate)
tran 1u 2m 0 1u

* current into the gate over the ramp rate, on a 1 us grid
linearize v(gate) vgate#branch
let c_pf = 1e12 * abs(vgate#branch) / 1000

* -0.6 V is point 100 and 1.2 V is point 1900 on the 1 us grid
let span = c_pf[100,1900]
let cc_min_pf = vecmin(span)
let cc_max_pf = vecmax(span)

* one row per 50 mV for the datasheet plot
echo "bias_v c_pf"
let step = 0
while step <= 36
  let bias = -0.6 + 0.05 * step
  let c_row = c_pf[100 + 50 * step]
  echo "$&bias $&c_row"
  let step = step + 1
end

echo "cc_min_pf = $&cc_min_pf"
echo "cc_max_pf = $&cc_max_pf"
.endc
.end
