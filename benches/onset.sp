samtrimvco low core started from off at fixed codes at vtune 0.1 V: amplitude 95, 195 and 295 ns after enable

.include ../cells/samtrimvco.spice

.param point=6010 core_high=0
* point packs the code and vtune in hundredths of a volt: 6010 is code 6 at 0.1 V
.param code={floor(point/1000)} vtune_set={(point-1000*floor(point/1000))/100}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock held low
vclk clk_src 0 0
rclk clk_src clk 50

* vtune is set in the operating point, so the tuning port starts settled
vvt vtune_src 0 {vtune_set}
rvt vtune_src vtune 500
cvt vtune 0 10p

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 200
vsel sel_src 0 {core_high*vdd}
rsel sel_src sel 200

* code through kit buffers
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

.save v(out) i(vvdd)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.xlow.gate) v(xdut.xlow.sd) v(xdut.choke_emit_low) v(xdut.base_low)
+ v(xdut.col_high) v(xdut.xhigh.e) v(xdut.xhigh.gate) v(xdut.xhigh.sd) v(xdut.choke_emit_high) v(xdut.base_high)

.control
set num_threads=1
* emitter choke resistance, 2 pi 2.8 GHz 1.5 nH / 10
let rchoke = 2.6389

* codes around the onset at tt. a code a few steps above onset grows over a few hundred ns
* from off
foreach point 14010 15010 16010 17010 18010
  alterparam point = $point
  reset
  tran 8p 300n
  meas tran early pp v(out) from=80n to=100n
  meas tran middle pp v(out) from=180n to=200n
  meas tran late pp v(out) from=280n to=300n
  meas tran choke_off avg v(xdut.choke_emit_low) from=20n to=25n
  meas tran choke_on avg v(xdut.choke_emit_low) from=280n to=300n
  let early_mvpp = 1000*early
  let middle_mvpp = 1000*middle
  let late_mvpp = 1000*late
  let dc_ma = 1000*choke_off/rchoke
  let running_ma = 1000*choke_on/rchoke
  echo low_{$point}_95ns_mvpp = $&early_mvpp
  echo low_{$point}_195ns_mvpp = $&middle_mvpp
  echo low_{$point}_295ns_mvpp = $&late_mvpp
  echo low_{$point}_dc_ma = $&dc_ma
  echo low_{$point}_running_ma = $&running_ma
end
.endc

.end
