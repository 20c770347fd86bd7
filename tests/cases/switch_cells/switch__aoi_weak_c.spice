* switch and-or-invert, Y = !(A & (B | C)), whose pull-down through C is three times weaker than through B

.subckt switch__aoi_weak_c A B C KAPWR VGND VNB VPB VPWR Y
.subckt pullup d g s b r=1k vt=0.9
b0 s d i = v(s,d) / {r} / (1 + exp(-(v(s,g) - {vt}) / 0.02))
.ends pullup
.subckt pulldown d g s b r=1k vt=0.9
b0 d s i = v(d,s) / {r} / (1 + exp(-(v(g,s) - {vt}) / 0.02))
.ends pulldown
X0 Y A n1 VNB pulldown r=300
X1 n1 B VGND VNB pulldown r=300
X2 n1 C VGND VNB pulldown r=900
X3 Y A KAPWR VPB pullup r=500
X4 p1 B KAPWR VPB pullup r=500
X5 Y C p1 VPB pullup r=500
c0 A VGND 3f
c1 B VGND 3f
c2 C VGND 3f
c3 n1 VGND 1f
c4 p1 VGND 1f
.ends switch__aoi_weak_c
