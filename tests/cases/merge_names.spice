* a block drawn as two units where the schematic has one
.subckt core col gate sd base gnd
X1 col gate cap_cmim l=40u w=40u
X2 col gate cap_cmim l=40u w=40u
.ends core
