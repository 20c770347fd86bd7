* switch isolation cell, X = A & !SLEEP, whose pin A reaches a second capacitor only while SLEEP is low

.subckt switch__isolation_switched_load A SLEEP KAPWR VGND VNB VPB VPWR X
.subckt pullup d g s b r=1k vt=0.9
b0 s d i = v(s,d) / {r} / (1 + exp(-(v(s,g) - {vt}) / 0.02))
.ends pullup
.subckt pulldown d g s b r=1k vt=0.9
b0 d s i = v(d,s) / {r} / (1 + exp(-(v(g,s) - {vt}) / 0.02))
.ends pulldown
.subckt pulldown_low d g s b r=1k vt=0.9
b0 d s i = v(d,s) / {r} / (1 + exp((v(g,s) - {vt}) / 0.02))
.ends pulldown_low
X0 m A KAPWR VPB pullup r=500
X1 m A VGND VNB pulldown r=500
X2 p1 SLEEP KAPWR VPB pullup r=500
X3 X m p1 VPB pullup r=500
X4 X m VGND VNB pulldown r=1k
X5 X SLEEP VGND VNB pulldown r=1k
* c1 reaches VGND through X6 in 0.3 ps while SLEEP is low and floats while it is high. X6 grounds c1's far
* plate rather than linking A to c1: a switch in series with A left the probe's operating point singular at a0.
X6 e SLEEP VGND VNB pulldown_low r=100
c0 A VGND 2f
c1 A e 3f
c2 SLEEP VGND 3f
c3 m VGND 1f
c4 p1 VGND 1f
.ends switch__isolation_switched_load
