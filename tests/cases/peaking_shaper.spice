* stand-in for the channel in the tests of the peaking-code choice
* The charge at pad becomes a step of 1 V/fC, which a CR-RC2 network of the time constant
* selected by tp1 and tp0 shapes. sh falls from 1 V like the shaper output.
.subckt crrc2 in out tau=0.5u
c1 in a 1p
r1 a 0 {tau/1p}
e2 a2 0 a 0 1
r2 a2 b {tau/1p}
c2 b 0 1p
e3 b2 0 b 0 1
r3 b2 out {tau/1p}
c3 out 0 1p
.ends

.subckt channel pad tp1 tp0 gain=1000 peaking0=0.74u peaking1=0.86u peaking2=1u peaking3=1.16u
cpad pad 0 1p
rpad pad 0 1g
estep step 0 pad 0 {gain}
x0 step out0 crrc2 tau={peaking0/2}
x1 step out1 crrc2 tau={peaking1/2}
x2 step out2 crrc2 tau={peaking2/2}
x3 step out3 crrc2 tau={peaking3/2}
bsh sh 0 v = 1 - (v(tp1) > 0.9 ? (v(tp0) > 0.9 ? v(out3) : v(out2)) : (v(tp0) > 0.9 ? v(out1) : v(out0)))
rsh sh 0 1meg
.ends
