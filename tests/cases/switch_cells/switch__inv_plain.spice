* switch inverter with constant capacitors, whose charge tables are known by hand

.subckt switch__inv_plain A KAPWR VGND VNB VPB VPWR Y
.subckt pullup d g s b r=1k vt=0.9
b0 s d i = v(s,d) / {r} / (1 + exp(-(v(s,g) - {vt}) / 0.02))
.ends pullup
.subckt pulldown d g s b r=1k vt=0.9
b0 d s i = v(d,s) / {r} / (1 + exp(-(v(g,s) - {vt}) / 0.02))
.ends pulldown
X0 Y A KAPWR VPB pullup r=2k
X1 Y A VGND VNB pulldown r=1k
c0 A VGND 3f
c1 A Y 0.5f
c2 Y VGND 2f
.ends switch__inv_plain
