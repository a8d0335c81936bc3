Vismil soft-start block probe
.include circuits/vismil.spice
xbias vin 0 ibias ibias_lim ibias_tsd bias_ok ldo_bias
xthermal vin 0 vref ibias_tsd off bias_ok offq ss ldo_thermal
vin vin 0 {vdd}
vref vref 0 0.6
voff off 0 0
vib ibias vin 0
vil ibias_lim vin 0
vss ss 0 dc 0.3 ac 1
.control
set num_threads=1
op
print -i(vss) i(vib) v(ibias_tsd) v(offq) v(bias_ok)
ac lin 3 1k 3k
print mag(i(vss))/(2*3.14159*frequency)
.endc
.end
