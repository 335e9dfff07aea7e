samtrimvco cores at fixed codes: current, amplitude, peak vce and frequency over code and vtune

.include ../cells/samtrimvco.spice

.param point=12110 core_high=0
* point packs the code and vtune in hundredths of a volt: 12110 is code 12 at 1.1 V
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

.save v(out) v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e) i(vvdd)
+ v(xdut.xlow.well) v(xdut.xlow.gate) v(xdut.xhigh.well) v(xdut.xhigh.gate)

.control
foreach side 0 1
  alterparam core_high = $side
  foreach point 4110 8110 12110 16110 24110 31110 12060 12010
    alterparam point = $point
    reset
    tran 8p 90n
    let t_first = 0
    let t_last = 0
    meas tran out_mid avg v(out) from=75n to=90n
    meas tran t_first when v(out)=out_mid rise=2 td=75n
    meas tran t_last when v(out)=out_mid rise=22 td=75n
    meas tran out_pp pp v(out) from=75n to=90n
    meas tran idd avg i(vvdd) from=75n to=90n
    if $side eq 0
      let vce = v(xdut.col_low) - v(xdut.xlow.e)
      let vvar = v(xdut.xlow.well) - v(xdut.xlow.gate)
      meas tran col_pp pp v(xdut.col_low) from=75n to=90n
    else
      let vce = v(xdut.col_high) - v(xdut.xhigh.e)
      let vvar = v(xdut.xhigh.well) - v(xdut.xhigh.gate)
      meas tran col_pp pp v(xdut.col_high) from=75n to=90n
    end
    meas tran vce_max max vce from=75n to=90n
    meas tran var_max max vvar from=75n to=90n
    meas tran var_min min vvar from=75n to=90n
    let mhz = 0
    if t_last > t_first
      let mhz = 20/(t_last - t_first)/1e6
    end
    let mvpp = 1000*out_pp
    let col_mvpp = 1000*col_pp
    let ma = -1000*idd
    let var_peak = max(abs(var_max), abs(var_min))
    echo core{$side}_{$point}_mhz = $&mhz
    echo core{$side}_{$point}_out_mvpp = $&mvpp
    echo core{$side}_{$point}_col_mvpp = $&col_mvpp
    echo core{$side}_{$point}_vce_v = $&vce_max
    echo core{$side}_{$point}_var_v = $&var_peak
    echo core{$side}_{$point}_idd_ma = $&ma
  end
end
.endc
.end
