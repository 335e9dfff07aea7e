samtrimvco cores started from off at each code at vtune 0.1 V: amplitude at out 50 and 100 ns after enable, running and silent core current

.include ../cells/samtrimvco.spice

* sides picks the cores (1 low, 2 high, 3 both), and first_code, last_code and code_step the
* codes, so that runs can share the work
.param sides=3 first_code=1 last_code=31 code_step=1
.param code=16 core_high=0 start_on=0 vtune_set=0.1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
.csparam sides={sides} first_code={first_code} last_code={last_code} code_step={code_step}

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

* start_on holds the core enabled in the operating point, which gives its silent current
ven en_src 0 pwl(0 {start_on*vdd} 5n {start_on*vdd} 5.2n {vdd})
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

.save v(out) i(vvdd) v(xdut.choke_emit_low) v(xdut.choke_emit_high)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e)

.control
set num_threads=1
* same tolerance and step ceiling as the macro bench
option reltol=1e-3
* emitter choke resistance, 2 pi 2.8 GHz 1.5 nH / 10
let rchoke = 2.6389

* the search compares 50 ns after the core's enable, and the 100 ns read shows where the swing
* is going. every code starts from its own operating point with the core off. the whole sweep
* of both cores takes about an hour of CPU on the extracted cores
set sides_set = "$&sides"
set step = "$&code_step"
set last = "$&last_code"
foreach side 0 1
  let wanted = floor($sides_set/(1 + $side)) - 2*floor($sides_set/(2 + 2*$side))
  if wanted = 1
    alterparam core_high = $side
    set name = low
    set choke = xdut.choke_emit_low
    set col = xdut.col_low
    set emitter = xdut.xlow.e
    if $side = 1
      set name = high
      set choke = xdut.choke_emit_high
      set col = xdut.col_high
      set emitter = xdut.xhigh.e
    end
    set code = "$&first_code"
    while $code <= $last
      alterparam code = $code

      * silent current
      alterparam start_on = 1
      reset
      op
      let silent = 1000*v($choke)/rchoke
      set silent_ma = "$&silent"

      * start from off
      alterparam start_on = 0
      reset
      tran 8p 105.2n 0 9p
      meas tran read_50 pp v(out) from=50.2n to=55.2n
      meas tran read_100 pp v(out) from=100.2n to=105.2n
      meas tran choke_100 avg v($choke) from=85.2n to=105.2n
      let vce = v($col) - v($emitter)
      meas tran vce_peak max vce from=85.2n to=105.2n
      meas tran idd avg i(vvdd) from=85.2n to=105.2n
      let mvpp_50 = 1000*read_50
      let mvpp_100 = 1000*read_100
      let running_ma = 1000*choke_100/rchoke
      let macro_ma = -1000*idd
      echo {$name}_{$code}_50ns_mvpp = $&mvpp_50
      echo {$name}_{$code}_100ns_mvpp = $&mvpp_100
      echo {$name}_{$code}_running_ma = $&running_ma
      echo {$name}_{$code}_silent_ma = $silent_ma
      echo {$name}_{$code}_vce_peak_v = $&vce_peak
      echo {$name}_{$code}_macro_ma = $&macro_ma
      let next = $code + $step
      set code = "$&next"
    end
  end
end
rusage everything
.endc

.end
