.subckt core col gate sd base gnd
xvar sd gate sd gnd sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1 m=2
xpass base col base gnd sg13_lv_pmos w=16u l=0.13u ng=2
xsw col base sd gnd sg13_lv_nmos w=4u l=0.13u ng=2
.ends core
