samtrimvco low core band edge at vtune 1.1 V, read 50 to 65 ns after its enable and again after 700 ns

.include ../cells/samtrimvco.spice

* code held at tt (macro bench, drawn cells extracted)
.param code=18
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock held low
vclk clk_src 0 0
rclk clk_src clk 50

* vtune is set in the operating point, so the gate starts settled as after the macro's port wait
vvt vtune_src 0 1.1
rvt vtune_src vtune 500
cvt vtune 0 10p

vsel sel_src 0 0
rsel sel_src sel 200

* logic outputs through kit buffers, en rising at 5 ns
ven run_src 0 pwl(0 0 5n 0 5.2n {vdd})
xrun en run_src vdd 0 sg13g2_buf_2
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

.save v(out) v(xdut.xlow.gate) v(vtune)

.control
set num_threads=1
* reltol and step ceiling as in the macro bench
option reltol=1e-3
tran 8p 725n 0 9p

* the macro's window, 50 to 65 ns after en, and one as long from 705 ns after en
meas tran early_mid avg v(out) from=55n to=70n
meas tran early_first when v(out)=early_mid rise=2 td=55n
meas tran early_last when v(out)=early_mid rise=32 td=55n
meas tran early_gate avg v(xdut.xlow.gate) from=55n to=70n
meas tran late_mid avg v(out) from=710n to=725n
meas tran late_first when v(out)=late_mid rise=2 td=710n
meas tran late_last when v(out)=late_mid rise=32 td=710n
meas tran late_gate avg v(xdut.xlow.gate) from=710n to=725n
meas tran vtune_level avg v(vtune) from=710n to=725n
let early_mhz = 30/(early_last - early_first)/1e6
let late_mhz = 30/(late_last - late_first)/1e6
let edge_shift_mhz = early_mhz - late_mhz
let early_gate_mv = 1000*(early_gate - vtune_level)
let late_gate_mv = 1000*(late_gate - vtune_level)
echo early_mhz = $&early_mhz
echo late_mhz = $&late_mhz
echo edge_shift_mhz = $&edge_shift_mhz
echo early_gate_mv = $&early_gate_mv
echo late_gate_mv = $&late_gate_mv
rusage everything
.endc
.end
