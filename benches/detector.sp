amplitude detector and comparator, threshold and step response

* reference current into the bias_dac diode
isource 0 iref dc 20u
.include iref_diode.inc

* blocks under test
vcc vcc 0 {vdd}
xbias iref vfix vdet vcc 0 ref_bias
xdet out vdet detp detn vcc 0 amp_detector
xcmp clk detp detn cmp vcc 0 strongarm

* logic input on its own supply
vlogic vlogic 0 {vdd}
xbuffer cmpbuf cmp vlogic 0 sg13g2_buf_1

* dc level of out from a follower like the one in ef_buffer
vfollow vfollow 0 {vdd}
xlevel vfollow vfollow level 0 npn13G2 Nx=10
xlevel_pulldown level 0 0 rppd w=4u l=9u b=0

* 2.8 GHz drive through 30 ohm, envelope in volts peak
* 0 / 400 / 480 / 560 mVpp, fall to 400, rise to 560, ramp down to 400, ramp up to 560
venvelope envelope 0 pwl(0 0 200n 0 201n 0.2 400n 0.2 401n 0.24 600n 0.24 601n 0.28
+ 800n 0.28 801n 0.2 1000n 0.2 1001n 0.28 1100n 0.28 1900n 0.2 2000n 0.2 2800n 0.28)
bdrive drive 0 v = v(level) + v(envelope)*sin(2*3.14159265*2.8e9*time)
rdrive drive out 30
xdivider_load out 0 cap_cmim w=8.16u l=8.16u

* 100 MHz clock through 50 ohm, high at the start so the latch begins in reset
* falling edges at 5 ns + k*10 ns evaluate, rising edges at k*10 ns sample cmp
vclock clock 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclock clock clk 50

.control
tran 10p 2800n 0 20p
let half = 0.5*v(vcc)[0]

* levels, 1 ns before a rising edge
meas tran cmp_at_0 find v(cmp) at=199n
meas tran cmp_at_400 find v(cmp) at=399n
meas tran cmp_at_480 find v(cmp) at=599n
meas tran cmp_at_560 find v(cmp) at=799n
let cmp_0mv = cmp_at_0 gt half
let cmp_400mv = cmp_at_400 gt half
let cmp_480mv = cmp_at_480 gt half
let cmp_560mv = cmp_at_560 gt half

* steps at 800 ns and 1000 ns
meas tran fall_time when v(cmp)=$&half fall=1 from=800n to=1000n
meas tran rise_time when v(cmp)=$&half rise=1 from=1000n to=1100n
let t_fall_ns = (fall_time - 800n)*1e9
let t_rise_ns = (rise_time - 1000n)*1e9

* cmp delay after the evaluating edge, and its margin to the next rising edge
let fall_edge = 5.05n + 10n*floor((fall_time - 5.05n)/10n)
let rise_edge = 5.05n + 10n*floor((rise_time - 5.05n)/10n)
let t_clk_cmp_ns = 1e9*max(fall_time - fall_edge, rise_time - rise_edge)
let cmp_setup_ns = 4.95 - t_clk_cmp_ns

* trip from the two ramps, averaged so that the detector lag cancels
meas tran trip_down find v(envelope) when v(cmp)=$&half fall=1 from=1100n to=2000n
meas tran trip_up find v(envelope) when v(cmp)=$&half rise=1 from=2000n to=2800n
let trip_mvpp = 1000*(trip_down + trip_up)
let trip_hysteresis_mvpp = 2000*(trip_up - trip_down)

* rest levels and supply current with no drive
meas tran detp_rest_v avg v(detp) from=150n to=195n
meas tran detn_rest_v avg v(detn) from=150n to=195n
meas tran supply avg i(vcc) from=100n to=200n
let idd_ua = -1e6*supply

print cmp_0mv cmp_400mv cmp_480mv cmp_560mv trip_mvpp trip_hysteresis_mvpp
print t_fall_ns t_rise_ns t_clk_cmp_ns cmp_setup_ns idd_ua
.endc
.end
