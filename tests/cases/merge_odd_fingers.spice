.subckt core col gate sd base gnd
X0 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X1 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
X2 sd gate sd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.3u pre_layout=0 rfmode=1
.ends core
