ef_buffer on a driven low collector, with the macro's own bias path, band switch, cores and detector

.param fcol=2.8e9 qcoil=10 ltank=4n lchoke=12n
.param code=31 vtune_set=0.1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supplies, ef_buffer on its own so that its current is measured alone
vvdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* coils as in the macro
ltank_low col_low tank_low {ltank}
rtank_low tank_low coil_low {2*3.14159265*fcol*ltank/qcoil}
ltank_high col_high tank_high {ltank}
rtank_high tank_high coil_high {2*3.14159265*fcol*ltank/qcoil}
lcol_low vdd choke_col_low {lchoke}
rcol_low choke_col_low col_low {2*3.14159265*fcol*lchoke/qcoil}
lcol_high vdd choke_col_high {lchoke}
rcol_high choke_col_high col_high {2*3.14159265*fcol*lchoke/qcoil}
lemit_low emit_low choke_emit_low {lchoke}
remit_low choke_emit_low 0 {2*3.14159265*fcol*lchoke/qcoil}
lemit_high emit_high choke_emit_high {lchoke}
remit_high choke_emit_high 0 {2*3.14159265*fcol*lchoke/qcoil}

* bias path, band switch and cores
.include iref_source.inc
xref iref vfix vdet isink vdd 0 ref_bias
xdac iref code4 code3 code2 code1 code0 idac 0 bias_dac
xrep idac vbias vdd 0 replica
xsw vbias sel en base_low base_high en_low en_high vdd 0 band_switch
xlow col_low coil_low emit_low base_low vtune vfix 0 vco_core_low
xhigh col_high coil_high emit_high base_high vtune vfix 0 vco_core_high

* block under test, the divider load and the detector
xdut col_low col_high en_low en_high isink out vbuf 0 ef_buffer
xload out 0 cap_cmim w=8.16u l=8.16u
xdet out vdet detp detn vdd 0 amp_detector

* the low collector is driven through 25 ohm, which loads the tank enough that the biased low
* core cannot oscillate on its own; three levels around 480 mVpp at out, on from 20 ns
venvelope envelope 0 pwl(0 0 20n 0 21n 0.26 40n 0.26 41n 0.34 60n 0.34 61n 0.42)
bdrive drive 0 v = v(envelope)*sin(2*3.14159265*2.8e9*time)
rdrive drive drive_r 25
cdrive drive_r col_low 10p

* controls
vvt vtune_src 0 {vtune_set}
rvt vtune_src vtune 500
cvt vtune 0 10p
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd} 80n {vdd} 80.2n 0)
ren en_src en 200
vsel sel_src 0 0
rsel sel_src sel 200
vhold0 hold0 0 {b0*vdd}
vhold1 hold1 0 {b1*vdd}
vhold2 hold2 0 {b2*vdd}
vhold3 hold3 0 {b3*vdd}
vhold4 hold4 0 {b4*vdd}
xhold0 code0 hold0 vdd 0 sg13g2_buf_2
xhold1 code1 hold1 vdd 0 sg13g2_buf_2
xhold2 code2 hold2 vdd 0 sg13g2_buf_2
xhold3 code3 hold3 vdd 0 sg13g2_buf_2
xhold4 code4 hold4 vdd 0 sg13g2_buf_2

.control
tran 5p 105n 0 5p

* low follower selected, no drive, then three drive levels
meas tran out_dc_v avg v(out) from=15n to=20n
meas tran out_idle_pp pp v(out) from=15n to=20n
meas tran ibuf avg i(vbuf) from=15n to=20n
meas tran out_pp1 pp v(out) from=30n to=40n
meas tran col_pp1 pp v(col_low) from=30n to=40n
meas tran out_pp2 pp v(out) from=50n to=60n
meas tran col_pp2 pp v(col_low) from=50n to=60n
meas tran out_pp3 pp v(out) from=70n to=80n
meas tran col_pp3 pp v(col_low) from=70n to=80n
meas tran out_mean_v avg v(out) from=50n to=60n

* both cores off, the low collector still driven
meas tran leak_pp pp v(out) from=95n to=105n

* gain at 480 mVpp at out, between the two levels that bracket it
let gain1 = out_pp1/col_pp1
let gain2 = out_pp2/col_pp2
let gain3 = out_pp3/col_pp3
let gain = gain1 + (gain2 - gain1)*(0.48 - out_pp1)/(out_pp2 - out_pp1)
if out_pp2 < 0.48
  let gain = gain2 + (gain3 - gain2)*(0.48 - out_pp2)/(out_pp3 - out_pp2)
end
let out_mvpp1 = 1000*out_pp1
let out_mvpp2 = 1000*out_pp2
let out_mvpp3 = 1000*out_pp3
let out_idle_mvpp = 1000*out_idle_pp
let idd_ma = -1000*ibuf
let leak_mvpp = 1000*leak_pp

* every sg13_lv device in band_switch and ef_buffer, by its terminal pairs
set pairs = ( v(base_high) v(base_high)-v(xsw.high_off) v(base_high)-v(vbias) v(base_high)-v(vdd) )
set pairs = ( $pairs v(base_low) v(base_low)-v(xsw.low_off) v(base_low)-v(vbias) v(base_low)-v(vdd) )
set pairs = ( $pairs v(en) v(en)-v(xsw.high_off) v(en)-v(xsw.high_stack) v(en)-v(xsw.low_off) )
set pairs = ( $pairs v(en)-v(xsw.low_stack) v(en)-v(vdd) )
set pairs = ( $pairs v(en_high) v(en_high)-v(xsw.high_off) v(en_high)-v(vdd) )
set pairs = ( $pairs v(en_low) v(en_low)-v(xsw.low_off) v(en_low)-v(vdd) )
set pairs = ( $pairs v(xsw.high_off) v(xsw.high_stack) v(xsw.low_off) v(xsw.low_stack) v(sel) v(xsw.sel_bar) )
set pairs = ( $pairs v(xsw.high_off)-v(xsw.high_stack) v(xsw.high_off)-v(sel) v(xsw.high_off)-v(vbias) )
set pairs = ( $pairs v(xsw.high_off)-v(vdd) v(xsw.high_stack)-v(sel) )
set pairs = ( $pairs v(xsw.low_off)-v(xsw.low_stack) v(xsw.low_off)-v(xsw.sel_bar) v(xsw.low_off)-v(vbias) )
set pairs = ( $pairs v(xsw.low_off)-v(vdd) v(xsw.low_stack)-v(xsw.sel_bar) )
set pairs = ( $pairs v(sel)-v(xsw.sel_bar) v(sel)-v(vdd) v(xsw.sel_bar)-v(vdd) v(vbias)-v(vdd) )
set pairs = ( $pairs v(out) v(isink) v(out)-v(isink) )
let stress = 0*time
foreach pair $pairs
  let across = abs($pair)
  let stress = stress + (across - stress)*(across gt stress)
end
let vstress_max_v = vecmax(stress)

print out_dc_v out_idle_mvpp out_mean_v out_mvpp1 out_mvpp2 out_mvpp3 gain1 gain2 gain3 gain idd_ma leak_mvpp vstress_max_v
.endc
.end
