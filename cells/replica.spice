.subckt replica idac vbias vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* pmos mirror, one to four
* wide, short fingers keep the mirror near weak inversion, where the output needs the least voltage
xdiode idac idac vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xoutput1 vbias idac vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xoutput2 vbias idac vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xoutput3 vbias idac vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xoutput4 vbias idac vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* core replica
* half the core's emitters on twice its emitter return, rppd and choke together, within 2% at every corner
xreplica vbias vbias emitter gnd npn13G2 Nx=5
xemitter emitter gnd gnd rppd w=2u l=1.5u b=0

* wire estimate
cw_vbias vbias gnd 5f
.ends
