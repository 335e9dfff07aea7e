.subckt amp_detector out vdet detp detn vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* base bias
* 0.6 of the ref_bias mirror, 6 uA
xfeed bias_high vdet vcc vcc sg13_lv_pmos w=96u l=16u ng=6 as=23.04p ad=18.24p ps=130.9u pd=98.28u
xdiode bias_high bias_high bias_common gnd npn13G2 Nx=1
* the signal base sits a fixed fraction of a vbe below the replica base. That offset falls
* with temperature as the detector's conversion loss rises, so the threshold at out stays put.
xstring_top bias_high bias_low gnd rppd w=0.5u l=144u b=0
xstring_bottom bias_low bias_common gnd rppd w=0.5u l=576u b=0
* common level of both peak nodes, about 0.15 V
xcommon bias_common gnd gnd rppd w=0.5u l=42u b=0
xbias_bypass bias_high gnd cap_cmim w=10u l=10u
xlow_bypass bias_low gnd cap_cmim w=10u l=10u

* signal peak detector
* 0.2 pF, ten times the base's own capacitance, so the coupling loss barely moves with corner
xsig_couple out sig_base cap_cmim w=11.5u l=11.5u
xsig_bias bias_low sig_base gnd rppd w=0.5u l=96u b=0
* base-emitter junction as the diode, collector on vcc so that its substrate capacitance does
* not load the coupled node
xsig_follow vcc sig_base sig_peak gnd npn13G2 Nx=1
xsig_hold sig_peak gnd cap_cmim w=11.5u l=11.5u
* the bleed sets the signal device's current, about twice the replica's at the trip
xsig_bleed sig_peak gnd gnd rppd w=0.5u l=75u b=0
* series resistor and tap capacitor keep the comparator's kickback off the peak node
xsig_isolate sig_peak detp gnd rppd w=0.5u l=58u b=0
xsig_tap detp gnd cap_cmim w=11.5u l=11.5u

* idle replica
xrep_couple gnd rep_base cap_cmim w=11.5u l=11.5u
xrep_bias bias_high rep_base gnd rppd w=0.5u l=96u b=0
xrep_follow vcc rep_base rep_peak gnd npn13G2 Nx=1
xrep_hold rep_peak gnd cap_cmim w=11.5u l=11.5u
xrep_bleed rep_peak gnd gnd rppd w=0.5u l=167u b=0
xrep_isolate rep_peak detn gnd rppd w=0.5u l=58u b=0
xrep_tap detn gnd cap_cmim w=11.5u l=11.5u

* wire estimate
cw_out out gnd 2f
cw_sig_base sig_base gnd 3f
cw_rep_base rep_base gnd 3f
cw_bias_high bias_high gnd 3f
cw_bias_low bias_low gnd 3f
.ends amp_detector
