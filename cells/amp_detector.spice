.subckt amp_detector out vdet detp detn vcc gnd

* shared feed
* 0.4 of the ref_bias mirror, 3.8 uA for both branches
xfeed feed vdet vcc vcc sg13_lv_pmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xfeed_bypass feed gnd cap_cmim w=10u l=10u

* signal branch
* 38 fF, light on out
xsig_couple out sig_anode cap_cmim w=5u l=5u
* 10 kohm, far above the coupling reactance at 2.8 GHz
xsig_bias feed sig_anode gnd rppd w=0.5u l=20u b=0
* schottky, since a junction of npn13G2 would leave the feed no headroom at slow_cold
xsig_diode sig_anode sig_peak gnd schottky_nbl1 l=1u w=0.3u
* 0.1 pF hold
xsig_hold sig_peak gnd cap_cmim w=8u l=8u
* divider across the diode
xsig_upper sig_anode sig_mid gnd rppd w=0.5u l=446.2u b=0
xsig_lower sig_mid sig_peak gnd rppd w=0.5u l=33.84u b=0
xsig_mid_cap sig_mid gnd cap_cmim w=14u l=14u
* bleed, tapped at 0.836 for detp
xsig_bleed_upper sig_peak detp gnd rppd w=0.5u l=39.36u b=0
xsig_bleed_lower detp gnd gnd rppd w=0.5u l=200.6u b=0
* 0.3 pF on each comparator input takes the kickback
xsig_tap_cap detp gnd cap_cmim w=14u l=14u

* idle replica
xrep_couple gnd rep_anode cap_cmim w=5u l=5u
xrep_bias feed rep_anode gnd rppd w=0.5u l=20u b=0
xrep_diode rep_anode rep_peak gnd schottky_nbl1 l=1u w=0.3u
xrep_hold rep_peak gnd cap_cmim w=8u l=8u
* tapped at 0.07 of the diode drop for detn
xrep_upper rep_anode detn gnd rppd w=0.5u l=446.2u b=0
xrep_lower detn rep_peak gnd rppd w=0.5u l=33.84u b=0
xrep_mid_cap detn gnd cap_cmim w=14u l=14u
xrep_bleed_upper rep_peak rep_tap gnd rppd w=0.5u l=39.36u b=0
xrep_bleed_lower rep_tap gnd gnd rppd w=0.5u l=200.6u b=0
xrep_tap_cap rep_tap gnd cap_cmim w=14u l=14u

* wire estimate
cw_out out gnd 2f
cw_sig_anode sig_anode gnd 3f
cw_rep_anode rep_anode gnd 3f

.ends amp_detector
