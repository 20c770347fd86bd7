* switch inverter whose output pull-up is twice as strong as its pull-down

.subckt switch__inv_strong_pullup A KAPWR VGND VNB VPB VPWR Y
.subckt pullup d g s b r=1k vt=0.9
b0 s d i = v(s,d) / {r} / (1 + exp(-(v(s,g) - {vt}) / 0.02))
.ends pullup
.subckt pulldown d g s b r=1k vt=0.9
b0 d s i = v(d,s) / {r} / (1 + exp(-(v(g,s) - {vt}) / 0.02))
.ends pulldown
* the first stage switches at 35% of a falling input and 90% of a rising one and holds m between, so n,
* which follows A through c1, moves inside the 20-80% swing of a falling input only: the two input edges
* draw different charge, and neither depends on the input's slew
X0 m A KAPWR VPB pullup r=1k vt=0.63
X1 m A VGND VNB pulldown r=1k vt=1.62
X2 n m KAPWR VPB pullup r=200
X3 n m VGND VNB pulldown r=200
X4 Y n KAPWR VPB pullup r=500
X5 Y n VGND VNB pulldown r=1k
c0 A VGND 3f
c1 A n 0.3f
c2 m VGND 2f
c3 n VGND 0.5f
.ends switch__inv_strong_pullup
