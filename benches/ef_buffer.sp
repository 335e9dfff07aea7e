ef_buffer low follower on a driven collector, with band_switch enables and the divider load

.param fcol=2.8e9 lchoke=12n qchoke=10
.param asource=0.36 rsource=50 ltank=4n
.param t_sel=40n

* supplies, the followers on their own so that their current is measured alone
vvdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* collectors through the chokes, only the low one driven
lcol_low vdd choke_low {lchoke}
rcol_low choke_low col_low {2*3.14159265*fcol*lchoke/qchoke}
lcol_high vdd choke_high {lchoke}
rcol_high choke_high col_high {2*3.14159265*fcol*lchoke/qchoke}
* the idle high core, so that col_high sees its tank and not the bare choke
ltank_high col_high tank_high {ltank}
rtank_high tank_high coil_high {2*3.14159265*fcol*ltank/qchoke}
lemit_high emit_high choke_emit_high {lchoke}
remit_high choke_emit_high 0 {2*3.14159265*fcol*lchoke/qchoke}
vbase_idle base_idle 0 0
vvtune vtune 0 0.6
xhigh col_high coil_high emit_high base_idle vtune vfix 0 vco_core_high

vsig sig 0 sin(0 {asource} {fcol})
rsig sig sig_r {rsource}
csig sig_r col_low 10p

* enables, low core selected first and the high core after t_sel
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_src en 200
vsel sel_src 0 pwl(0 0 {t_sel} 0 {t_sel+0.2n} {vdd})
rsel sel_src sel 200

* replica output and core bases
vvbias vbias_src 0 0.85
rvbias vbias_src vbias 100
cbase_low base_low 0 20p
cbase_high base_high 0 20p

xsw vbias sel en base_low base_high en_low en_high vdd 0 band_switch
xdut col_low col_high en_low en_high out vbuf 0 ef_buffer

* divider input and detector
xload out 0 cap_cmim w=8.16u l=8.16u
iref 0 iref dc 20u
.include iref_diode.inc
xref iref vfix vdet vdd 0 ref_bias
xdet out vdet detp detn vdd 0 amp_detector

.control
tran 5p 80n

* low follower selected
meas tran out_dc_v avg v(out) from=30n to=40n
meas tran out_pp pp v(out) from=30n to=40n
meas tran col_pp pp v(col_low) from=30n to=40n
meas tran ibuf avg i(vbuf) from=30n to=40n

* high follower selected, col_low still driven
meas tran leak_pp pp v(out) from=70n to=80n
meas tran leak_dc_v avg v(out) from=70n to=80n

* terminal pairs of every sg13_lv device in band_switch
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
let stress = 0*time
foreach pair $pairs
  let across = abs($pair)
  let stress = stress + (across - stress)*(across gt stress)
end

let out_pp_mvpp = 1000*out_pp
let col_pp_mvpp = 1000*col_pp
let gain = out_pp/col_pp
let idd_ma = -1000*ibuf
let leak_mvpp = 1000*leak_pp
let vstress_max_v = vecmax(stress)
print out_dc_v out_pp_mvpp col_pp_mvpp gain idd_ma leak_mvpp leak_dc_v vstress_max_v
.endc
.end
