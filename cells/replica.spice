.subckt replica idac vbias vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* pmos mirror, one to six
* Each device is a self-cascode, a 400/0.5 device at the supply in its linear region and a
* 2400/0.5 device below it on the same gate. The output keeps its ratio within 4% down to
* 0.1 V across it (code 31 at slow_cold) and moves about 1% over the supply range, where a
* plain mirror of 1 um length moved 2.5 to 5%.
xdiode_top diode_shield idac vcc vcc sg13_lv_pmos w=400u l=0.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
xdiode idac idac diode_shield vcc sg13_lv_pmos w=2400u l=0.5u ng=120 as=462p ad=456p ps=2486u pd=2446u
* six copies of the diode's pair, one instance each with m
xoutput_top output_shield idac vcc vcc sg13_lv_pmos w=400u l=0.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u m=6
xoutput vbias idac output_shield vcc sg13_lv_pmos w=2400u l=0.5u ng=120 as=462p ad=456p ps=2486u pd=2446u m=6

* core replica
* A tenth of the core's 40 emitters on ten times its 12 ohm emitter return, so the core
* carries ten times the replica's current. Change the emitter count or the return here.
xreplica vbias vbias emitter gnd npn13G2 Nx=4
* 120 ohm
xemitter emitter gnd gnd rppd w=4u l=1.58u b=0

* wire estimate
cw_idac idac gnd 30f
cw_vbias vbias gnd 30f
.ends replica
