Known loop for the margin measurement: three poles
* inverting gain of 1000, poles at 100 Hz, 300 kHz and 3 MHz, 1k into 100k
e1 p1 0 fbc 0 -1000
r1 p1 q1 1k
c1 q1 0 1.5915494e-6
e2 p2 0 q1 0 1
r2 p2 q2 1k
c2 q2 0 5.3051648e-10
e3 p3 0 q2 0 1
r3 p3 q3 1k
c3 q3 0 5.3051648e-11
e4 amp 0 q3 0 1
rout amp fbs 1k
rin fbc 0 100k
vinj fbc fbs dc 0 ac 1
iinj 0 fbs dc 0 ac 0
* the bench also reads these nodes
vvout vout 0 1.2
vgate gate 0 0.5
vccw ccw 0 0.3
