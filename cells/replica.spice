.subckt replica idac vbias vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* pmos mirror, one to seven
* Each device is a self-cascode, a 280/0.35 device at the supply in its linear region and a
* 1680/0.35 device below it on the same gate, in weak inversion for headroom at code 31 at
* slow_cold. The seven output pairs charge the base in a few ns. The idac node still holds about
* 65 pF of gate, which sets its settling after a code step. 0.5 um devices held twice that,
* and 0.25 um devices moved the core current by 2.6% over the supply range.
xdiode_top diode_shield idac vcc vcc sg13_lv_pmos w=280u l=0.35u ng=28 as=56.2p ad=53.2p ps=311.24u pd=290.64u
xdiode idac idac diode_shield vcc sg13_lv_pmos w=1680u l=0.35u ng=84 as=325.2p ad=319.2p ps=1752.5u pd=1711.9u
xoutput_top output_shield idac vcc vcc sg13_lv_pmos w=280u l=0.35u ng=28 as=56.2p ad=53.2p ps=311.24u pd=290.64u m=7
xoutput vbias idac output_shield vcc sg13_lv_pmos w=1680u l=0.35u ng=84 as=325.2p ad=319.2p ps=1752.5u pd=1711.9u m=7

* core replica
* A tenth of the core's 40 emitters on ten times its 12 ohm emitter return, so the core
* carries ten times the replica's current. Change the emitter count or the return here.
xreplica vbias vbias emitter gnd npn13G2 Nx=4
* 120 ohm of rsil against the core's flat rppd return, so that the core current at a held code
* rises with temperature about as 1/gm does (94 ohm at -40 C, 148 ohm at 105 C)
xemitter emitter gnd gnd rsil w=4u l=67.6u b=0

* wire estimate
cw_idac idac gnd 30f
cw_vbias vbias gnd 30f
.ends replica
