.subckt core col gate sd base gnd
X0 sd gate sd gnd sg13_lv_nmos ad=3.45p w=10u l=0.3u sd rfmode=1
.ends core
