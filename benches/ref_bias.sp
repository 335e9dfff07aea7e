ref_bias outputs against supply

* reference current into the bias_dac diode
* the step is for the transient alone, op and dc see 20 uA
isource 0 iref dc 20u pwl(0 0 1n 0 1.2n 20u)
.include iref_diode.inc

* block under test, swept from 1.08 V to 1.32 V
vcc vcc 0 {vdd}
xbias iref vfix vdet vcc 0 ref_bias

* loads: the detector on the vdet line, on its own supply so that its current is not counted
* vfix feeds only varactor bias resistors, which carry no dc
vdetector vdetector 0 {vdd}
vout out 0 0.4
xdet out vdet detp detn vdetector 0 amp_detector

.control
op
let vfix_v = v(vfix)
let vdet_v = v(vdet)
let i_ref_bias_ua = -1e6*i(vcc)
let detp_v = v(detp)
let detn_v = v(detn)
print vfix_v vdet_v i_ref_bias_ua detp_v detn_v

dc vcc 1.08 1.32 0.01
let vfix_slope_v_per_v = (v(vfix)[length(v(vfix))-1] - v(vfix)[0])/0.24
let vfix_slope_max_v_per_v = vecmax(deriv(v(vfix)))
let vfix_headroom_v = 1.08 - v(vfix)[0]
* the pushing bench's first step at slow_cold
meas dc vfix_at_114 find v(vfix) at=1.14
let vfix_slope_low_v_per_v = (vfix_at_114 - v(vfix)[0])/0.06

print vfix_slope_v_per_v vfix_slope_max_v_per_v vfix_slope_low_v_per_v vfix_headroom_v

* settling after iref steps on
* the vfix mirror's gates hold about 0.3 nF, so this takes microseconds
tran 10n 30u
meas tran vfix_final find v(vfix) at=30u
meas tran detn_final find v(detn) at=30u
let vfix_90 = 0.9*vfix_final
let detn_90 = 0.9*detn_final
meas tran t_vfix_90 when v(vfix)=vfix_90 rise=1
meas tran t_detn_90 when v(detn)=detn_90 rise=1
let vfix_settle_us = 1e6*t_vfix_90
let detn_settle_us = 1e6*t_detn_90
print vfix_settle_us detn_settle_us
.endc
.end
