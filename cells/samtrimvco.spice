.subckt samtrimvco iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vcc gnd

* coils, series rl with q = 10 at 2.8 GHz
* the kit has no inductor model, so these stay ideal and sit outside every drawn cell
.param qcoil=10 fcoil=2.8e9
.param ltank_low=5.37n ltank_high=4.46n lchoke=12n lemit=1.5n
ltank_low col_low tank_low {ltank_low}
rtank_low tank_low coil_low {2*3.14159265*fcoil*ltank_low/qcoil}
ltank_high col_high tank_high {ltank_high}
rtank_high tank_high coil_high {2*3.14159265*fcoil*ltank_high/qcoil}
lcol_low vcc choke_col_low {lchoke}
rcol_low choke_col_low col_low {2*3.14159265*fcoil*lchoke/qcoil}
lcol_high vcc choke_col_high {lchoke}
rcol_high choke_col_high col_high {2*3.14159265*fcoil*lchoke/qcoil}
* the emitter choke stays small, so that the emitter node turns inductive below about 1.2 GHz
* and the collector choke cannot oscillate with the divider
lemit_low emit_low choke_emit_low {lemit}
remit_low choke_emit_low gnd {2*3.14159265*fcoil*lemit/qcoil}
lemit_high emit_high choke_emit_high {lemit}
remit_high choke_emit_high gnd {2*3.14159265*fcoil*lemit/qcoil}

* bias
xref iref vfix vdet isink vcc gnd ref_bias
xdac iref code4 code3 code2 code1 code0 idac gnd bias_dac
xrep idac vbias vcc gnd replica
xsw vbias sel en base_low base_high en_low en_high vcc gnd band_switch

* cores
xlow col_low coil_low emit_low base_low vtune vfix gnd vco_core_low
xhigh col_high coil_high emit_high base_high vtune vfix gnd vco_core_high

* output and trim path
xbuf col_low col_high en_low en_high isink out vcc gnd ef_buffer
xdet out vdet detp detn vcc gnd amp_detector
xcmp clk detp detn cmp vcc gnd strongarm
.ends samtrimvco
