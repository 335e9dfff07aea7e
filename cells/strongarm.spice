.subckt strongarm clk inp inn cmp vcc gnd

* tail, on while clk is low
* 2 um settles the tail within 100 ps of the falling edge
xtail tail clk vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 4 um2 a device holds the offset near 2 mV sigma
xinp midn inp tail vcc sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xinn midp inn tail vcc sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regeneration
* minimum length for speed, small so the outputs load little
xlatchp_n outn outp midn vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchp_p outp outn midp vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchn_n outn outp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatchn_p outp outn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset to ground while clk is high
* minimum size, the nodes hold a few fF
xreset_midn midn clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_midp midp clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_outn outn clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_outp outp clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sr latch, q = nor(outn, qb) and qb = nor(outp, q)
* series pmos at 3 times the nmos width for even edges
xq_n1 q outn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_n2 q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_p1 q_stack outn vcc vcc sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xq_p2 q qb q_stack vcc sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xqb_n1 qb outp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb_n2 qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb_p1 qb_stack outp vcc vcc sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xqb_p2 qb q qb_stack vcc sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output
* drives one standard-cell input and its wire
xout_n cmp qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p cmp qb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
cw_tail tail gnd 2f
cw_midn midn gnd 1f
cw_midp midp gnd 1f
cw_outn outn gnd 2f
cw_outp outp gnd 2f
cw_q q gnd 2f
cw_qb qb gnd 2f
cw_cmp cmp gnd 5f

.ends strongarm
