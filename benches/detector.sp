amplitude detector and comparator behind the follower, trip amplitude at out from a driven collector and from a core

.param fcol=2.8e9 qcoil=10 ltank=4n lchoke=12n
* part 0 drives the low collector with a sine, part 1 lets the low core run at fixed codes
.param part=0 code=31 vtune_set=0.1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supplies, ref_bias, detector and comparator on their own so that their current is measured alone
vvdd vdd 0 {vdd}
vtrim vtrim 0 {vdd}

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
xref iref vfix vdet isink vtrim 0 ref_bias
xdac iref code4 code3 code2 code1 code0 idac 0 bias_dac
xrep idac vbias vdd 0 replica
xsw vbias sel en base_low base_high en_low en_high vdd 0 band_switch
xlow col_low coil_low emit_low base_low vtune vfix 0 vco_core_low
xhigh col_high coil_high emit_high base_high vtune vfix 0 vco_core_high

* follower, divider load and the blocks under test
xbuf col_low col_high en_low en_high isink out vdd 0 ef_buffer
xload out 0 cap_cmim w=8.16u l=8.16u
xdet out vdet detp detn vtrim 0 amp_detector
xcmp clk detp detn cmp vtrim 0 strongarm

* logic input on its own supply
vlogic vlogic 0 {vdd}
xbuffer cmp_buffered cmp vlogic 0 sg13g2_buf_1

* 100 MHz clock through 50 ohm, high at the start so the latch begins in reset
* falling edges at 5 ns + k*10 ns evaluate, rising edges at k*10 ns sample cmp
vclock clock 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclock clock clk 50

* the low collector is driven through 25 ohm, which loads the tank enough that the biased low
* core cannot oscillate on its own; part 1 leaves the drive open
* collector envelope in volts peak: none, three levels, a step down and up, a ramp down and up
venvelope envelope 0 pwl(0 0 60n 0 61n 0.22 120n 0.22 121n 0.34 180n 0.34 181n 0.5
+ 240n 0.5 241n 0.22 300n 0.22 301n 0.5 340n 0.5 640n 0.22 680n 0.22 980n 0.5)
bdrive drive 0 v = v(envelope)*sin(2*3.14159265*2.8e9*time)
rdrive drive drive_r {part > 0.5 ? 1e9 : 25}
cdrive drive_r col_low 10p

* controls
vvt vtune_src 0 {vtune_set}
rvt vtune_src vtune 500
cvt vtune 0 10p
ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})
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

.save v(out) v(cmp) v(envelope) v(detp) v(detn) i(vtrim) v(vdd)

.control
* driven collector
* ceilings of 10 and 8 ps land on the clock's breakpoint at 75 ns at some corners and stop on
* a time step too small, so both runs use 9 ps
alterparam part = 0
reset
tran 10p 980n 0 9p
let half = 0.5*v(vdd)[0]

* current of ref_bias, detector and comparator, clocked, with no drive
meas tran itrim avg i(vtrim) from=30n to=60n
let idd_trim_ua = -1e6*itrim

* levels, 1 ns before a rising edge
meas tran cmp_at_0 find v(cmp) at=59n
meas tran cmp_at_1 find v(cmp) at=119n
meas tran cmp_at_2 find v(cmp) at=179n
meas tran cmp_at_3 find v(cmp) at=239n
let cmp_0 = cmp_at_0 gt half
let cmp_1 = cmp_at_1 gt half
let cmp_2 = cmp_at_2 gt half
let cmp_3 = cmp_at_3 gt half
meas tran out_pp1 pp v(out) from=100n to=120n
meas tran out_pp2 pp v(out) from=160n to=180n
meas tran out_pp3 pp v(out) from=220n to=240n
let level1_mvpp = 1000*out_pp1
let level2_mvpp = 1000*out_pp2
let level3_mvpp = 1000*out_pp3

* decision voltage at each level
let decision = v(detp) - v(detn)
meas tran decision_0 avg decision from=30n to=60n
meas tran decision_1 avg decision from=100n to=120n
meas tran decision_2 avg decision from=160n to=180n
meas tran decision_3 avg decision from=220n to=240n
let slope = (decision_3 - decision_1)/(out_pp3 - out_pp1)
let zero_mvpp = level2_mvpp - 1000*decision_2/slope

* steps at 240 ns and 300 ns
meas tran fall_time when v(cmp)=$&half fall=1 from=240n to=300n
meas tran rise_time when v(cmp)=$&half rise=1 from=300n to=340n
let t_fall_ns = (fall_time - 240e-9)*1e9
let t_rise_ns = (rise_time - 300e-9)*1e9

* trip from the two ramps, as the amplitude at out around each toggle, averaged so that the
* detector lag cancels
meas tran t_down when v(cmp)=$&half fall=1 from=340n to=680n
meas tran t_up when v(cmp)=$&half rise=1 from=680n to=980n
let down_from = t_down - 5e-9
let down_to = t_down + 5e-9
let up_from = t_up - 5e-9
let up_to = t_up + 5e-9
meas tran trip_down pp v(out) from=$&down_from to=$&down_to
meas tran trip_up pp v(out) from=$&up_from to=$&up_to
let trip_mvpp = 500*(trip_down + trip_up)
let trip_hysteresis_mvpp = 1000*(trip_up - trip_down)
let ramp_offset_mvpp = trip_mvpp - zero_mvpp
let slope_mv_per_mvpp = slope

meas tran detp_rest_v avg v(detp) from=30n to=60n
meas tran detn_rest_v avg v(detn) from=30n to=60n

print cmp_0 cmp_1 cmp_2 cmp_3 level1_mvpp level2_mvpp level3_mvpp
print trip_mvpp trip_hysteresis_mvpp zero_mvpp ramp_offset_mvpp slope_mv_per_mvpp
print t_fall_ns t_rise_ns detp_rest_v detn_rest_v idd_trim_ua
set slope = "$&slope"
set offset = "$&ramp_offset_mvpp"

* low core at fixed codes
* each code's trip is its own amplitude less its decision voltage over the slope above, so it
* carries the core's own waveform, and the ramps' own difference from the static levels is
* added; a code under 100 mVpp is never taken
alterparam part = 1
set best = 1e9
set trip_core = 0
foreach code 12 20 31
  alterparam code = $code
  reset
  tran 8p 100n 0 9p
  let half = 0.5*v(vdd)[0]
  meas tran core_pp pp v(out) from=80n to=100n
  let decision = v(detp) - v(detn)
  meas tran core_decision avg decision from=80n to=100n
  meas tran core_cmp find v(cmp) at=99n
  let core_mvpp = 1000*core_pp
  let core_mv = 1000*core_decision
  let core_high = core_cmp gt half
  let core_trip = core_mvpp - core_mv/$slope + $offset
  echo code{$code}_out_mvpp = $&core_mvpp
  echo code{$code}_decision_mv = $&core_mv
  echo code{$code}_cmp = $&core_high
  echo code{$code}_trip_mvpp = $&core_trip
  let distance = abs(core_mv) + 1e9*(core_mvpp lt 100)
  if distance < $best
    set best = "$&distance"
    set trip_core = "$&core_trip"
  end
end
echo trip_core_mvpp = $trip_core
.endc
.end
