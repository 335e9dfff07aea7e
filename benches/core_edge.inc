* supply, coil and chokes, series rl with q = 10 at 2.8 GHz as in the macro
vvdd vdd 0 {vdd}
lcol vdd choke_col 12n
rcol choke_col col {2*3.14159265*2.8e9*12n/10}
ltank col tank {ltank}
rtank tank coil {2*3.14159265*2.8e9*ltank/10}
lemit emit choke_emit 1.5n
remit choke_emit 0 {2*3.14159265*2.8e9*1.5n/10}

* bias and output path
* The core sits in the macro's own bias path, ref_bias, bias_dac, replica and band_switch at a
* fixed code, with ef_buffer and the detector on its collector, so it runs at the current and
* swing that the search holds. Each deck's code is the code held at tt (macro bench, drawn
* cells extracted).
.include ../cells/ref_bias.spice
.include ../cells/bias_dac.spice
.include ../cells/replica.spice
.include ../cells/band_switch.spice
.include ../cells/ef_buffer.spice
.include ../cells/amp_detector.spice
.include iref_source.inc
xref iref vfix vdet isink vdd 0 ref_bias
xdac iref code4 code3 code2 code1 code0 idac 0 bias_dac
xrep idac vbias vdd 0 replica
xdetector out vdet detp detn vdd 0 amp_detector
xload out 0 cap_cmim w=8.16u l=8.16u

* code, select and enable through 200 ohm, en rising at 1 ns
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
vcode0 code0_source 0 {b0*vdd}
vcode1 code1_source 0 {b1*vdd}
vcode2 code2_source 0 {b2*vdd}
vcode3 code3_source 0 {b3*vdd}
vcode4 code4_source 0 {b4*vdd}
rcode0 code0_source code0 200
rcode1 code1_source code1 200
rcode2 code2_source code2 200
rcode3 code3_source code3 200
rcode4 code4_source code4 200
vsel sel_source 0 {sel_set*vdd}
rsel sel_source sel 200
ven en_source 0 pwl(0 0 1n 0 1.2n {vdd})
ren en_source en 200

* vtune through 500 ohm with 10 pF at the pin
vvt vtune_source 0 {vtune_set}
rvt vtune_source vtune 500
cvt vtune 0 10p

.save v(col) v(out) v(choke_emit) i(vvdd)

.control
set num_threads=1
* 1e-3 takes the extracted high core from about 35000 to 21000 time points and moves the
* frequency by under 0.2%
option reltol=1e-3
* the high core at 0.1 V starts within 60 ns at slow_cold, and the frequency then holds to 1 MHz
tran 5p 80n
meas tran col_mid avg v(col) from=65n to=80n
meas tran t_first when v(col)=col_mid rise=2 td=65n
meas tran t_last when v(col)=col_mid rise=22 td=65n
meas tran out_pp pp v(out) from=65n to=80n
meas tran choke_avg avg v(choke_emit) from=65n to=80n
meas tran idd avg i(vvdd) from=65n to=80n
let f_mhz = 20/(t_last - t_first)/1e6
let out_mvpp = 1000*out_pp
let core_ma = 1000*choke_avg/(2*3.14159265*2.8e9*1.5e-9/10)
let idd_ma = -1000*idd
echo f_mhz = $&f_mhz
echo out_mvpp = $&out_mvpp
echo core_ma = $&core_ma
echo idd_ma = $&idd_ma
rusage everything
.endc
