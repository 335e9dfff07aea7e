* supply, coil and chokes, series rl with q = 10 at 2.8 GHz as in the macro
vvdd vdd 0 {vdd}
lcol vdd choke_col 12n
rcol choke_col col {2*3.14159265*2.8e9*12n/10}
ltank col tank {ltank}
rtank tank coil {2*3.14159265*2.8e9*ltank/10}
lemit emit choke_emit 1.5n
remit choke_emit 0 {2*3.14159265*2.8e9*1.5n/10}

* follower of ef_buffer as the collector's load, with the sink's 1.3 mA
xcouple col follower_base cap_cmim w=18.3u l=18.3u
xfollower_bias follower_base vdd 0 rppd w=0.5u l=10u b=0
xfollower vdd follower_base out 0 npn13G2 Nx=10
isink out 0 1.3m
xload out 0 cap_cmim w=8.16u l=8.16u

* base bias
* A replica of a tenth of the core on a matched return takes 0.4 mA from 1 ns and feeds the
* base through 200 ohm, which biases the core near 0.1 mA an emitter, the trimmed density, at
* every corner. The frequency moves with the bias, so the bias is held fixed.
ibias vdd bias pulse(0 0.4m 1n 0.2n)
xreplica bias bias replica_emitter 0 npn13G2 Nx=4
xreplica_return replica_emitter replica_choke 0 rsil w=1u l=29.38u b=0
rreplica_choke replica_choke 0 26.4
rbase bias base 200

* vtune through 500 ohm with 10 pF at the pin, vfix as ref_bias gives it
vvt vtune_source 0 {vtune_set}
rvt vtune_source vtune 500
cvt vtune 0 10p
vfix vfix_source 0 0.2
rfix vfix_source vfix 1k
cfix vfix 0 40p

.save v(col) v(out) v(choke_emit)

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
let f_mhz = 20/(t_last - t_first)/1e6
let out_mvpp = 1000*out_pp
let core_ma = 1000*choke_avg/(2*3.14159265*2.8e9*1.5e-9/10)
echo f_mhz = $&f_mhz
echo out_mvpp = $&out_mvpp
echo core_ma = $&core_ma
rusage everything
.endc
