ref_bias in the macro, vfix against supply and its settling after vtune and supply steps

.include ../cells/samtrimvco.spice

* supply step of 60 mV that stays within 1.08 to 1.32 V
.param vstep={vdd < 1.3 ? 0.06 : -0.06}
.param t_vtune=200n t_supply=3200n t_end=6200n

* macro with both cores off, so vfix carries both varactor networks and nothing else moves
vvdd vdd 0 dc {vdd} pwl(0 {vdd} {t_supply} {vdd} {t_supply+1n} {vdd+vstep})
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* vtune through a 500 ohm source with 10 pF at the pin, a full-range step
vvt vtune_src 0 dc 0.1 pwl(0 0.1 {t_vtune} 0.1 {t_vtune+1n} 1.1)
rvt vtune_src vtune 500
cvt vtune 0 10p

* controls held low through their source resistance
vlow low 0 0
ren low en 200
rsel low sel 200
rclk low clk 50
rcode4 low code4 1k
rcode3 low code3 1k
rcode2 low code2 1k
rcode1 low code1 1k
rcode0 low code0 1k

* a second ref_bias on its own supply for its current and its start from a cold iref
* the pwl is for the transient alone, op and dc see 20 uA
vown own 0 {vdd}
isolo 0 iref_solo dc 20u pwl(0 0 1n 0 1.2n 20u)
rsolo iref_solo 0 1meg
xsolo_diode1 iref_solo iref_solo 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsolo_diode2 iref_solo iref_solo 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsolo_diode3 iref_solo iref_solo 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsolo_diode4 iref_solo iref_solo 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsolo iref_solo vfix_solo vdet_solo isink_solo own 0 ref_bias
xsolo_sink_diode isink_solo isink_solo 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsolo_load solo_load 0 {vdd}
xsolo_det solo_out vdet_solo solo_detp solo_detn solo_load 0 amp_detector
vsolo_out solo_out 0 0.3

.control
op
let vfix_v = v(xdut.vfix)
let vdet_v = v(xdut.vdet)
let i_ref_bias_ua = -1e6*i(vown)
print vfix_v vdet_v i_ref_bias_ua

* slope over the supply range, loaded
dc vvdd 1.08 1.32 0.01
let vfix_dc = v(xdut.vfix)
let vfix_slope_v_per_v = (vfix_dc[length(vfix_dc)-1] - vfix_dc[0])/0.24
let vfix_slope_max_v_per_v = vecmax(abs(deriv(vfix_dc)))
print vfix_slope_v_per_v vfix_slope_max_v_per_v

* steps, cores off
tran 2n 6200n 0 2n
let vfix_t = v(xdut.vfix)
meas tran vfix_before avg vfix_t from=150n to=200n
meas tran vfix_after_vtune avg vfix_t from=3100n to=3200n
meas tran vfix_after_supply avg vfix_t from=6100n to=6200n
let dev_vtune = abs(vfix_t - vfix_after_vtune)
let dev_supply = abs(vfix_t - vfix_after_supply)
meas tran vtune_dev max dev_vtune from=200n to=3200n
meas tran supply_dev max dev_supply from=3200n to=6200n
* settled once vfix stays within 1 mV, about 1 MHz through the tuning slope
meas tran t_vtune_settle when dev_vtune=1m fall=last from=200n to=3200n
meas tran t_supply_settle when dev_supply=1m fall=last from=3200n to=6200n
let vfix_vtune_peak_mv = 1000*vtune_dev
let vfix_supply_peak_mv = 1000*supply_dev
let vfix_vtune_settle_ns = 1e9*(t_vtune_settle - 200e-9)
let vfix_supply_settle_ns = 1e9*(t_supply_settle - 3200e-9)
print vfix_vtune_peak_mv vfix_vtune_settle_ns vfix_supply_peak_mv vfix_supply_settle_ns

* start of the second copy from a cold iref
meas tran vfix_solo_final find v(vfix_solo) at=6200n
let vfix_solo_90 = 0.9*vfix_solo_final
meas tran t_vfix_90 when v(vfix_solo)=vfix_solo_90 rise=1
let vfix_start_us = 1e6*t_vfix_90
print vfix_start_us
.endc
.end
