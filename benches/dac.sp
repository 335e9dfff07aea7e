bias dac, replica and band switch into the bases of both cores

.param code=15 code_after=-1 supply_select=0 en_on=1 t_en=5n t_sel=100n t_step=20n
.param code_next={code_after < 0 ? code : code_after}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
* supply_select picks the corner's supply (0), 1.08 V (1) or 1.32 V (2)
.param vcorner={vdd}
.param vsupply={supply_select == 1 ? 1.08 : (supply_select == 2 ? 1.32 : vcorner)}

* coils as in the top level
.param qcoil=10 fcoil=2.8e9 ltank=4n lchoke=12n lemit=1.5n
.param rtank={2*3.14159265*fcoil*ltank/qcoil} rchoke={2*3.14159265*fcoil*lchoke/qcoil}
.param remit={2*3.14159265*fcoil*lemit/qcoil}

* supplies
* The bias path (replica with the dac current, band_switch) has its own 0 V branch so that
* its current is measured alone.
vvdd vcc 0 {vsupply}
vbias_supply vcc bias_vcc 0
.include iref_source.inc
xref iref vfix vdet isink vcc 0 ref_bias

* code, en and sel through kit buffers
vcode4 code4_source 0 pwl(0 {vsupply*bit(code, 4)} {t_step} {vsupply*bit(code, 4)} {t_step+0.2n} {vsupply*bit(code_next, 4)})
vcode3 code3_source 0 pwl(0 {vsupply*bit(code, 3)} {t_step} {vsupply*bit(code, 3)} {t_step+0.2n} {vsupply*bit(code_next, 3)})
vcode2 code2_source 0 pwl(0 {vsupply*bit(code, 2)} {t_step} {vsupply*bit(code, 2)} {t_step+0.2n} {vsupply*bit(code_next, 2)})
vcode1 code1_source 0 pwl(0 {vsupply*bit(code, 1)} {t_step} {vsupply*bit(code, 1)} {t_step+0.2n} {vsupply*bit(code_next, 1)})
vcode0 code0_source 0 pwl(0 {vsupply*bit(code, 0)} {t_step} {vsupply*bit(code, 0)} {t_step+0.2n} {vsupply*bit(code_next, 0)})
ven en_source 0 pwl(0 {en_on*vsupply} {t_en} {en_on*vsupply} {t_en+0.2n} {vsupply})
vsel sel_source 0 pwl(0 0 {t_sel} 0 {t_sel+0.2n} {vsupply})
rcode4 code4_source code4_input 1k
rcode3 code3_source code3_input 1k
rcode2 code2_source code2_input 1k
rcode1 code1_source code1_input 1k
rcode0 code0_source code0_input 1k
ren en_source en_input 1k
rsel sel_source sel_input 1k
xbuffer_code4 code4 code4_input vcc 0 sg13g2_buf_2
xbuffer_code3 code3 code3_input vcc 0 sg13g2_buf_2
xbuffer_code2 code2 code2_input vcc 0 sg13g2_buf_2
xbuffer_code1 code1 code1_input vcc 0 sg13g2_buf_2
xbuffer_code0 code0 code0_input vcc 0 sg13g2_buf_2
xbuffer_en en en_input vcc 0 sg13g2_buf_2
xbuffer_sel sel sel_input vcc 0 sg13g2_buf_2

* bias path
* vidac measures the dac current and vbase_low the current into the low base
xdac iref code4 code3 code2 code1 code0 idac_dac 0 bias_dac
vidac idac idac_dac 0
xreplica idac vbias bias_vcc 0 replica
xswitch vbias sel en base_low_feed base_high en_low en_high bias_vcc 0 band_switch
vbase_low base_low_feed base_low 0

* low core
vcollector_low vcc collector_supply_low 0
lcol_low collector_supply_low choke_col_low {lchoke}
rcol_low choke_col_low col_low {rchoke}
ltank_low col_low tank_low {ltank}
rtank_low tank_low coil_low {rtank}
lemit_low emit_low choke_emit_low {lemit}
remit_low choke_emit_low 0 {remit}
xlow col_low coil_low emit_low base_low vtune vfix 0 vco_core_low

* high core
vcollector_high vcc collector_supply_high 0
lcol_high collector_supply_high choke_col_high {lchoke}
rcol_high choke_col_high col_high {rchoke}
ltank_high col_high tank_high {ltank}
rtank_high tank_high coil_high {rtank}
lemit_high emit_high choke_emit_high {lemit}
remit_high choke_emit_high 0 {remit}
xhigh col_high coil_high emit_high base_high vtune vfix 0 vco_core_high

* tuning voltage at the weak end, through a source impedance
vtune_source tune_source 0 0.1
rtune tune_source vtune 500
ctune vtune 0 10p

* followers and divider load
xbuffer col_low col_high en_low en_high isink out vcc 0 ef_buffer
xload out 0 cap_cmim w=8.16u l=8.16u

.control
set num_threads=1
* the low core's held code at tt (macro bench)
set held = 17

let core_all = vector(32)
let idac_all = vector(32)
let base_final = 0
let core_low_supply = 0

* code sweep at the corner's supply, low core on
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  op
  let const.core_all[$value] = i(vcollector_low)
  let const.idac_all[$value] = i(vidac)
  let core_ma = i(vcollector_low)*1e3
  echo "core_ma_$value = $&core_ma"
  if $value = 31
    let headroom_v = v(vcc) - v(vbias)
    let vbias_31_v = v(vbias)
    let replica_31_ua = (i(vbias_supply) - i(vidac))*1e6
    echo "headroom_v = $&headroom_v"
    echo "vbias_31_v = $&vbias_31_v"
    echo "replica_31_ua = $&replica_31_ua"
  end
end
setplot const
let core_steps = core_all[1,31] - core_all[0,30]
let core_step_min_ua = vecmin(core_steps)*1e6
let lsb_ua = (idac_all[31] - idac_all[0])/31*1e6
let idac_31_ua = idac_all[31]*1e6
echo "core_step_min_ua = $&core_step_min_ua"
echo "lsb_ua = $&lsb_ua"
echo "idac_31_ua = $&idac_31_ua"

* held code at both ends of the supply range
alterparam code = $held
alterparam supply_select = 1
reset
op
let const.core_low_supply = i(vcollector_low)
let headroom_held_1v08_v = v(vcc) - v(vbias)
echo "headroom_held_1v08_v = $&headroom_held_1v08_v"
alterparam supply_select = 2
reset
op
let core_supply_pct = 100*(i(vcollector_low)/core_low_supply - 1)
echo "core_supply_pct = $&core_supply_pct"

* code 31 at the bottom of the supply range
alterparam code = 31
alterparam supply_select = 1
reset
op
let headroom_1v08_v = v(vcc) - v(vbias)
echo "headroom_1v08_v = $&headroom_1v08_v"

* held code at the corner's supply
alterparam code = $held
alterparam supply_select = 0
reset
op
let const.base_final = v(base_low)
let vbias_v = v(vbias)
let core_held_ma = i(vcollector_low)*1e3
let replica_ua = (i(vbias_supply) - i(vidac))*1e6
let mirror_ratio = (i(vbias_supply) - i(vidac))/i(vidac)
echo "vbias_v = $&vbias_v"
echo "core_held_ma = $&core_held_ma"
echo "replica_ua = $&replica_ua"
echo "mirror_ratio = $&mirror_ratio"

* start-up of the low base from a long-off state, then sel moves to the high core
alterparam en_on = 0
reset
tran 20p 200n
let half = v(vcc)[0]/2
let low_10 = 0.1*base_final
let low_90 = 0.9*base_final
meas tran idd_off avg i(vbias_supply) from=1n to=4n
meas tran en_at when v(en)=half rise=1
meas tran base_10 when v(base_low)=low_10 rise=1
meas tran base_90 when v(base_low)=low_90 rise=1
meas tran charge integ i(vbase_low) from=en_at to=base_90
meas tran feed_volts find v(vbias) at=base_90
meas tran base_volts find v(base_low) at=base_90
meas tran feed_amps find i(vbase_low) at=base_90
meas tran sel_at when v(sel)=half rise=1
meas tran high_90 when v(base_high)=low_90 rise=1
meas tran low_off_at when v(base_low)=0.1 fall=1 td=sel_at
meas tran low_end avg v(base_low) from=180n to=200n
let idd_off_ua = idd_off*1e6
let t_base_ns = (base_90 - en_at)*1e9
let t_base_10_90_ns = (base_90 - base_10)*1e9
let t_select_ns = (high_90 - sel_at)*1e9
let t_clamp_ns = (low_off_at - sel_at)*1e9
* base capacitance from the charge delivered up to 90%
let base_pf = charge/low_90*1e12
let feed_ohm = (feed_volts - base_volts)/feed_amps
let feed_tau_ns = feed_ohm*base_pf*1e-3
echo "idd_off_ua = $&idd_off_ua"
echo "t_base_ns = $&t_base_ns"
echo "t_base_10_90_ns = $&t_base_10_90_ns"
echo "t_select_ns = $&t_select_ns"
echo "t_clamp_ns = $&t_clamp_ns"
echo "base_pf = $&base_pf"
echo "feed_ohm = $&feed_ohm"
echo "feed_tau_ns = $&feed_tau_ns"
echo "low_end_v = $&low_end"

* settling after the code steps from 15 to 16 with both cores off, every bit toggling
* The time is the last moment that the bias supply current lies outside 1% of its final value.
alterparam t_en = 1u
alterparam t_sel = 1u
alterparam code = 15
alterparam code_after = 16
reset
tran 20p 300n
meas tran code_final avg i(vbias_supply) from=280n to=300n
let outside = abs(i(vbias_supply) - code_final) gt 0.01*code_final
let t_code_ns = (vecmax(time*outside) - 20n)*1e9
echo "t_code_ns = $&t_code_ns"
.endc

.end
