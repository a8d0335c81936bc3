Vismil lvt pull-up length against temperature
vin vin 0 {vdd}
vd d 0 1.0
xa d 0 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.control
set num_threads=1
dc temp 140 180 10
let id = abs(i(vd))
print id
.endc
.end
