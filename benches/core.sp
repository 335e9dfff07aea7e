samtrimvco cores at fixed codes: frequency, amplitude, peak vce, varactor swing and current over code and vtune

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

* code 20 stands for the held codes, 17 to 28 over the corners: 19 at the weak end, 20 over vtune
* and 21 at the strong end. the base settles in about 20 ns and the start-up near the trim takes up to about 50 ns,
* so the window is 70 to 85 ns. the source and drain node recovers from the base step over about 1 us, which moves
* the mid-vtune frequency by a few MHz and leaves the ends alone.
foreach side 0 1
  alterparam core_high = $side
  set name = low
  if $side = 1
    set name = high
  end
  foreach point 19010 20010 20060 20110 21110
    alterparam point = $point
    reset
    tran 8p 85n
    let t_first = 0
    let t_last = 0
    if $side = 0
      let col = v(xdut.col_low)
      let vce = v(xdut.col_low) - v(xdut.xlow.e)
      let vvar = v(xdut.xlow.gate) - v(xdut.xlow.sd)
      let choke = v(xdut.choke_emit_low)
      let base = v(xdut.base_low)
      let gate = v(xdut.xlow.gate)
    else
      let col = v(xdut.col_high)
      let vce = v(xdut.col_high) - v(xdut.xhigh.e)
      let vvar = v(xdut.xhigh.gate) - v(xdut.xhigh.sd)
      let choke = v(xdut.choke_emit_high)
      let base = v(xdut.base_high)
      let gate = v(xdut.xhigh.gate)
    end
    meas tran col_mid avg col from=70n to=85n
    meas tran t_first when col=col_mid rise=2 td=70n
    meas tran t_last when col=col_mid rise=27 td=70n
    meas tran out_pp pp v(out) from=70n to=85n
    meas tran col_pp pp col from=70n to=85n
    meas tran vce_max max vce from=70n to=85n
    meas tran var_pp pp vvar from=70n to=85n
    meas tran var_max max vvar from=70n to=85n
    meas tran var_min min vvar from=70n to=85n
    meas tran gate_max max gate from=70n to=85n
    meas tran gate_min min gate from=70n to=85n
    meas tran choke_avg avg choke from=70n to=85n
    meas tran base_avg avg base from=70n to=85n
    meas tran idd avg i(vvdd) from=70n to=85n
    let mhz = 0
    if t_last > t_first
      let mhz = 25/(t_last - t_first)/1e6
    end
    let mvpp = 1000*out_pp
    let col_mvpp = 1000*col_pp
    let var_vpp = var_pp
    let var_peak = max(abs(var_max), abs(var_min))
    * the bulk is the grounded substrate, so the gate node itself is the gate to bulk voltage
    let gate_peak = max(abs(gate_max), abs(gate_min))
    let core_ma = 1000*choke_avg/rchoke
    let ma = -1000*idd
    echo {$name}_{$point}_mhz = $&mhz
    echo {$name}_{$point}_out_mvpp = $&mvpp
    echo {$name}_{$point}_col_mvpp = $&col_mvpp
    echo {$name}_{$point}_vce_v = $&vce_max
    echo {$name}_{$point}_var_vpp = $&var_vpp
    echo {$name}_{$point}_var_peak_v = $&var_peak
    echo {$name}_{$point}_gate_peak_v = $&gate_peak
    echo {$name}_{$point}_core_ma = $&core_ma
    echo {$name}_{$point}_base_v = $&base_avg
    echo {$name}_{$point}_idd_ma = $&ma
    set amp_{$point} = "$&mvpp"
  end
  * amplitude at the held code must not rise toward the weak end
  let rising = 0
  if $amp_20010 <= $amp_20060
    if $amp_20060 <= $amp_20110
      let rising = 1
    end
  end
  echo {$name}_monotonic = $&rising
end
.endc
.end
