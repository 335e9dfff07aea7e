* small core, as Magic writes it
.subckt core col gate sd base gnd
X0 sd gate sd gnd sg13_lv_nmos ad=3.45p pd=20.69u as=40p ps=200u w=10u l=0.3u pre_layout=0 rfmode=1
X1 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X2 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X3 sd gate sd gnd sg13_lv_nmos ad=3.45p pd=20.69u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X4 sd gate sd gnd sg13_lv_nmos ad=3.45p pd=20.69u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X5 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X6 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X7 sd gate sd gnd sg13_lv_nmos ad=3.45p pd=20.69u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X8 base col base gnd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X9 base col base gnd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X10 col base sd gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X11 sd base col gnd sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u
+ w=2u l=0.13u pre_layout=0
X12 gnd gnd gnd gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.4n ps=2m w=2u l=2u pre_layout=0
X13 col base sd gnd npn13g2 nx=10
X14 col base sd gnd npn13g2 nx=10
X15 col sd cap_cmim l=44.06u w=44.06u
X16 base col gnd rppd l=2u w=1u b=0
Cw0 gate gnd 2.7539e-13
Cw1 gate sd 1.5597e-13
Rfloat0 net_1 0 1e15
.ends core
