Known loop for the margin measurement: two poles and a notch below crossover
* inverting gain of 1000, poles at 100 Hz and 300 kHz, then 1 - 0.9 bandpass(40 kHz, Q 1)
e1 p1 0 fbc 0 -1000
r1 p1 q1 1k
c1 q1 0 1.5915494e-6
e2 p2 0 q1 0 1
r2 p2 q2 1k
c2 q2 0 5.3051648e-10
e4 b1 0 q2 0 1
lb b1 b2 3.9788736e-3
cb b2 b3 3.9788736e-9
rb b3 0 1k
e3 amp 0 poly(2) q2 0 b3 0 0 1 -0.9
rout amp fbs 1k
rin fbc 0 100k
vinj fbc fbs dc 0 ac 1
iinj 0 fbs dc 0 ac 0
* the bench also reads these nodes
vvout vout 0 1.2
vgate gate 0 0.5
vccw ccw 0 0.3
