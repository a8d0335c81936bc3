Broken loop for the limit loop's margin measurement: the current injection is missing
* inverting gain of 1000, poles at 100 Hz and 300 kHz, 1k into 100k
e1 p1 0 lim_core 0 -1000
r1 p1 q1 1k
c1 q1 0 1.5915494e-6
e2 p2 0 q1 0 1
r2 p2 q2 1k
c2 q2 0 5.3051648e-10
e3 amp 0 q2 0 1
rout amp lim_drive 1k
rin lim_core 0 100k
vinj lim_core lim_drive dc 0 ac 1
* the bench searches a load for the VOUT asked (50 mA into rl here) and reads the comparison
* node, here VOUT itself
.param vout_target=0.6
.csparam goal={vout_target}
isearch 0 vout dc 50m
rl vout 0 10
xlimit vout limit_probe
.subckt limit_probe vout
ecompare compare 0 vout 0 1
.ends
* Rc and Cc, 1 kohm and 1.59 nF, so the Miller zero sits at 100 kHz
xcore gate ccw core_probe
.subckt core_probe gate ccw
vx x 0 dc 0 ac 1
rc x ccw 1k
cc ccw gate 1.5915494e-9
.ends
vgate gate 0 0.5
