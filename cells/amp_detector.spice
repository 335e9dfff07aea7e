.subckt amp_detector out vdet detp detn vcc gnd

* shared base bias
* 0.4 of the ref_bias mirror, 3.8 uA
xfeed feed vdet vcc vcc sg13_lv_pmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* the followers' vbe plus about 0.1 V, so both peak nodes rest near 0.12 V
xref_diode feed feed ref_low gnd npn13G2 Nx=1
* 24 kohm, 90 mV at 3.8 uA, kept low for the feed's headroom at slow_cold
xref_resistor ref_low gnd gnd rppd w=1u l=92u b=0
xfeed_bypass feed gnd cap_cmim w=10u l=10u

* signal peak detector
* 38 fF, light on out
xsig_couple out sig_base cap_cmim w=5u l=5u
* 26 kohm, far above the coupling reactance at 2.8 GHz
xsig_bias feed sig_base gnd rppd w=0.5u l=100u b=0
* base-emitter junction as the diode, collector on vcc so that its substrate capacitance does
* not load the coupled node
xsig_follow vcc sig_base sig_peak gnd npn13G2 Nx=1
* 0.1 pF hold
xsig_hold sig_peak gnd cap_cmim w=8u l=8u
* 50 kohm bleed, tapped at 0.40 for detp
xsig_top sig_peak detp gnd rppd w=0.5u l=115u b=0
xsig_bottom detp gnd gnd rppd w=0.5u l=77u b=0
* 0.3 pF on each comparator input takes the kickback
xsig_tap_cap detp gnd cap_cmim w=14u l=14u

* idle replica
xrep_couple gnd rep_base cap_cmim w=5u l=5u
xrep_bias feed rep_base gnd rppd w=0.5u l=100u b=0
xrep_follow vcc rep_base rep_peak gnd npn13G2 Nx=1
xrep_hold rep_peak gnd cap_cmim w=8u l=8u
* same bleed, tapped at 0.69 for detn, which sets the threshold near 440 mVpp at tt in the macro
xrep_top rep_peak detn gnd rppd w=0.5u l=59u b=0
xrep_bottom detn gnd gnd rppd w=0.5u l=133u b=0
xrep_tap_cap detn gnd cap_cmim w=14u l=14u

* wire estimate
cw_out out gnd 2f
cw_sig_base sig_base gnd 3f
cw_rep_base rep_base gnd 3f

.ends amp_detector
