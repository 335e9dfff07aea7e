.subckt ef_buffer col_low col_high en_low en_high isink out vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* low-core follower
* 0.5 pF coupling, small against the 2 pF divider it hangs on
xcl col_low bl cap_cmim w=18.3u l=18.3u
* base bias from en_low, switched at the dc end so no switch sees the collector swing
xrl bl en_low gnd rppd w=0.5u l=10u b=0
* ten emitters at 130 uA each, so out rests near 0.2 V at slow_cold with the base at vcc
xql vcc bl out gnd npn13G2 Nx=10

* high-core follower
xch col_high bh cap_cmim w=18.3u l=18.3u
xrh bh en_high gnd rppd w=0.5u l=10u b=0
xqh vcc bh out gnd npn13G2 Nx=10

* shared pull-down
* a current sink rather than a resistor, because out sits only about 0.2 V above ground at
* slow_cold and a resistor there gives too little current to discharge the load on the way down
xsink_diode isink isink gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 130 times the 10 uA diode, 1.3 mA, short and wide so it holds its current down to about 0.1 V
xsink out isink gnd gnd sg13_lv_nmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* wire estimate
cw_bl bl gnd 3f
cw_bh bh gnd 3f
cw_isink isink gnd 10f
cw_out out gnd 10f
.ends ef_buffer
