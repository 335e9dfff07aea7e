bias dac, replica and band switch into stand-in core bases

.param code=12
.param en_start={vdd}

vvdd vcc 0 {vdd}

* reference current
iiref 0 iref 20u
riref iref 0 1meg

* code, en and sel through kit buffers
vcode4 code4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
ven en_source 0 pwl(0 {en_start} 20n {en_start} 20.1n {vdd})
vsel sel_source 0 pwl(0 0 100n 0 100.1n {vdd})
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

* blocks
* The 0 V sources measure the DAC current, the replica supply and the current into the low base.
xdac iref code4 code3 code2 code1 code0 en idac_dac 0 bias_dac
vidac idac idac_dac 0
vreplica_supply vcc replica_vcc 0
xreplica idac vbias replica_vcc 0 replica
xswitch vbias sel en base_low_feed base_high en_low en_high vcc 0 band_switch
vbase_low base_low_feed base_low 0

* low core stand-in
vcore_low vcc collector_low 0
xcore_low collector_low base_low emitter_low 0 npn13G2 Nx=10
xreturn_low emitter_low choke_low 0 rppd w=2u l=0.45u b=0
rchoke_low choke_low 0 21
xbypass_low base_low 0 cap_cmim w=64u l=64u
xblock_low base_low block_low cap_cmim w=110u l=110u
xtune_low block_low tune 0 rppd w=1u l=3u b=0

* high core stand-in
vcore_high vcc collector_high 0
xcore_high collector_high base_high emitter_high 0 npn13G2 Nx=10
xreturn_high emitter_high choke_high 0 rppd w=2u l=0.45u b=0
rchoke_high choke_high 0 21
xbypass_high base_high 0 cap_cmim w=58u l=58u
xblock_high base_high block_high cap_cmim w=100u l=100u
xtune_high block_high tune 0 rppd w=1u l=3u b=0

vtune tune 0 0.6

* follower bias stand-ins
xfollower_feed_low en_low follower_base_low 0 rppd w=1u l=10u b=0
xfollower_low vcc follower_base_low follower_emitter_low 0 npn13G2 Nx=1
xfollower_load_low follower_emitter_low 0 0 rppd w=1u l=1.5u b=0
xfollower_feed_high en_high follower_base_high 0 rppd w=1u l=10u b=0
xfollower_high vcc follower_base_high follower_emitter_high 0 npn13G2 Nx=1
xfollower_load_high follower_emitter_high 0 0 rppd w=1u l=1.5u b=0

.control
set num_threads=1

* code sweep at dc
let idac_all = vector(32)
let replica_all = vector(32)
let core_all = vector(32)
let base_all = vector(32)
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$value
  reset
  op
  let idac_now = i(vidac)
  let replica_now = i(vreplica_supply) - i(vidac)
  let core_now = i(vcore_low)
  let const.idac_all[$value] = idac_now
  let const.replica_all[$value] = replica_now
  let const.core_all[$value] = core_now
  let const.base_all[$value] = v(base_low)
  let idac_ua = idac_now*1e6
  let replica_ua = replica_now*1e6
  let ratio = replica_now/idac_now
  let core_ma = core_now*1e3
  echo "idac_ua_$value = $&idac_ua"
  echo "replica_ua_$value = $&replica_ua"
  if $value > 0
    echo "mirror_ratio_$value = $&ratio"
  end
  echo "core_ma_$value = $&core_ma"
  if $value = 12
    * replica supply plus iref, which the reference diode takes
    let i_bias_ua = (i(vreplica_supply) + 20e-6)*1e6
    let core_high_ua = i(vcore_high)*1e6
    let en_low_v = v(en_low)
    let en_high_v = v(en_high)
    let vbias_12_v = v(vbias)
    echo "i_bias_ua = $&i_bias_ua"
    echo "core_high_ua = $&core_high_ua"
    echo "en_low_v = $&en_low_v"
    echo "en_high_v = $&en_high_v"
    echo "vbias_code12_v = $&vbias_12_v"
  end
  if $value = 31
    let headroom = v(vcc) - v(vbias)
    let idac_node = v(idac)
    echo "replica_headroom_v = $&headroom"
    echo "idac_node_v = $&idac_node"
  end
end

* linearity of the dac current
setplot const
let lsb = (idac_all[31] - idac_all[0])/31
let steps = idac_all[1,31] - idac_all[0,30]
let dnl = steps/lsb - 1
let inl = (idac_all - idac_all[0])/lsb - vector(32)
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let core_steps = core_all[1,31] - core_all[0,30]
let core_step_min_ua = vecmin(core_steps)*1e6
let replica_steps = replica_all[1,31] - replica_all[0,30]
let replica_step_min_ua = vecmin(replica_steps)*1e6
let base_final = base_all[12]
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "core_step_min_ua = $&core_step_min_ua"
echo "replica_step_min_ua = $&replica_step_min_ua"

* base charge after en rises and after sel moves to the high core, code 12
alterparam code=12
alterparam en_start=0
reset
tran 10p 200n
let half = mean(v(vcc))/2
* 90% of the base at code 12 from the sweep
let target = 0.9*base_final
meas tran idac_off find i(vidac) at=15n
meas tran core_off find i(vcore_low) at=15n
meas tran en_at when v(en)=$&half rise=1
meas tran base_at when v(base_low)=$&target rise=1
meas tran feed_volts find v(vbias) at=base_at
meas tran base_volts find v(base_low) at=base_at
meas tran feed_amps find i(vbase_low) at=base_at
meas tran sel_at when v(sel)=$&half rise=1
meas tran high_at when v(base_high)=$&target rise=1
meas tran low_end find v(base_low) at=200n
meas tran high_end find v(base_high) at=200n
let t90_base_ns = (base_at - en_at)*1e9
let t90_select_ns = (high_at - sel_at)*1e9
let switch_ohm = (feed_volts - base_volts)/feed_amps
* nominal 24 pF of base bypass
let switch_tau_ns = switch_ohm*24e-12*1e9
let idac_off_ua = idac_off*1e6
let core_off_ua = core_off*1e6
echo "idac_off_ua = $&idac_off_ua"
echo "core_off_ua = $&core_off_ua"
echo "t90_base_ns = $&t90_base_ns"
echo "t90_select_ns = $&t90_select_ns"
echo "base_final_v = $&base_final"
echo "high_end_v = $&high_end"
echo "low_end_v = $&low_end"
echo "switch_ohm = $&switch_ohm"
echo "switch_tau_ns = $&switch_tau_ns"
.endc

.end
