Vismil thermal bench: trip and release by transients from each state, bisected on temperature
.include circuits/vismil.spice

* Two copies of the bias and the thermal block, as in vismil. OFFQ drives only gates in the
* core and the switches, so the rest of the IP does not load it here.
xcool_bias vin 0 cool_ibias cool_ibias_lim cool_tsd cool_bias_ok ldo_bias
xcool vin 0 vref cool_tsd off cool_bias_ok cool_offq cool_ss ldo_thermal
xhot_bias vin 0 hot_ibias hot_ibias_lim hot_tsd hot_bias_ok ldo_bias
xhot vin 0 vref hot_tsd off hot_bias_ok hot_offq hot_ss ldo_thermal

* the core's and the limit's bias diodes on the other sinks
xcool_pb cool_ibias cool_ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcool_pl cool_ibias_lim cool_ibias_lim vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhot_pb hot_ibias hot_ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhot_pl hot_ibias_lim hot_ibias_lim vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vsup vsup 0 {vdd}
rsup vsup vin 50m
vref_src vref_s 0 0.6
rref vref_s vref 1k
voff off_d 0 0
roff off_d off 5k

* each copy's comparator held in its state through the operating point, released at t = 0
.ic v(xcool.hot)=0 v(xcool.cool)={vdd} v(xhot.hot)={vdd} v(xhot.cool)=0

.control
set num_threads=1
save v(vin) v(cool_offq) v(hot_offq)

* A DC sweep of temperature cannot carry the comparator's state here: inside the
* hysteresis band Newton jumps between the two states from one point to the next. Each
* transient instead starts from a known state, and the trip and release are bisected.
set trip_low = 85
set trip_high = 175
set release_low = 85
set release_high = 175

* trip: lowest temperature at which the cool copy turns OFFQ on
repeat 9
  let middle = ($trip_low + $trip_high) / 2
  option temp = $&middle
  tran 0.1u 50u
  let last = length(v(vin)) - 1
  if v(cool_offq)[last] > 0.5 * v(vin)[last]
    set trip_high = "$&middle"
  else
    set trip_low = "$&middle"
  end
end

* release: highest temperature at which the hot copy holds OFFQ on
repeat 9
  let middle = ($release_low + $release_high) / 2
  option temp = $&middle
  tran 0.1u 50u
  let last = length(v(vin)) - 1
  if v(hot_offq)[last] > 0.5 * v(vin)[last]
    set release_high = "$&middle"
  else
    set release_low = "$&middle"
  end
end

let trip_c = ($trip_low + $trip_high) / 2
let release_c = ($release_low + $release_high) / 2
let hysteresis_c = trip_c - release_c
echo "trip_c = $&trip_c"
echo "release_c = $&release_c"
echo "hysteresis_c = $&hysteresis_c"
.endc
.end
