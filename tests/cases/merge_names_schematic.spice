.subckt names col gate sd base gnd
xq1 col base sd gnd npn13G2 Nx=10
xq2 col base sd gnd npn13G2 Nx=10
xfeed col base gnd rppd w=1u l=2u b=0
xblock col gate cap_cmim w=56.6u l=56.6u
.ends names
