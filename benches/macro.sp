samtrimvco whole macro: trim each core at vtune 0.1 V, read both vtune ends, start up from long off

.include ../cells/samtrimvco.spice
.include trim_io.inc

* schedule of one core, ns
* the search starts on the clock edge at t_start and runs six trials of t_trial (WAIT_CYCLES + 2 periods)
* en rises just after the first trial's code, so the first trial is the start-up at vtune 0.1 V
.param t_start=55 t_trial=80 t_read=15 t_port=60 t_off=100 t_final=60
.param t_done={t_start+6*t_trial+5}
.param t_up={t_done+t_read}
.param t_down={t_up+t_port+t_read}
.param t_again={t_down+t_off}
.param t_back={t_again+t_final+t_read}
* the high core's slot starts on a whole clock period, so its start pulse straddles an edge
.param t_high={10*ceil((t_back+t_port)/10)}

* supply and macro
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco

* divider load, 100 fF
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* clock, 100 MHz through 50 ohm, rising at 5 ns + k 10 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin
vvt vtune_src 0 pwl(0 0.1
+ {t_up*1n} 0.1 {t_up*1n+1n} 1.1 {t_back*1n} 1.1 {t_back*1n+1n} 0.1
+ {(t_high+t_up)*1n} 0.1 {(t_high+t_up)*1n+1n} 1.1)
rvt vtune_src vtune 500
cvt vtune 0 10p

* enable: on for the search, off for t_off, on again for the start-up at vtune 1.1 V
ven en_src 0 pwl(0 0
+ {(t_start+1)*1n} 0 {(t_start+1)*1n+200p} {vdd} {t_down*1n} {vdd} {t_down*1n+200p} 0
+ {t_again*1n} 0 {t_again*1n+200p} {vdd} {t_back*1n} {vdd} {t_back*1n+200p} 0
+ {(t_high+t_start+1)*1n} 0 {(t_high+t_start+1)*1n+200p} {vdd} {(t_high+t_down)*1n} {vdd} {(t_high+t_down)*1n+200p} 0
+ {(t_high+t_again)*1n} 0 {(t_high+t_again)*1n+200p} {vdd})
ren en_src en 200

* core select, high core from the end of the low core's slot
vsel sel_src 0 pwl(0 0 {t_back*1n+1n} 0 {t_back*1n+1.2n} {vdd})
rsel sel_src sel 200

* logic controls
* start is high across the edge at t_start alone
vrst rst_src 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {t_start*1n-3n} 0 {t_start*1n-2.8n} {vdd} {t_start*1n+3n} {vdd} {t_start*1n+3.2n} 0
+ {(t_high+t_start)*1n-3n} 0 {(t_high+t_start)*1n-2.8n} {vdd} {(t_high+t_start)*1n+3n} {vdd} {(t_high+t_start)*1n+3.2n} 0)
rstart start_src start 200
vload load 0 0
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

* windows: 1 at each vtune end after the search, 2 at the end of the start-up at vtune 1.1 V
.param w1={t_done} w2={t_up+t_port} w3={t_again+t_final}
vmark mark 0 pwl(0 0
+ {w1*1n} 0 {w1*1n+10p} 1 {(w1+t_read)*1n} 1 {(w1+t_read)*1n+10p} 0
+ {w2*1n} 0 {w2*1n+10p} 1 {(w2+t_read)*1n} 1 {(w2+t_read)*1n+10p} 0
+ {w3*1n} 0 {w3*1n+10p} 2 {(w3+t_read)*1n} 2 {(w3+t_read)*1n+10p} 0
+ {(t_high+w1)*1n} 0 {(t_high+w1)*1n+10p} 1 {(t_high+w1+t_read)*1n} 1 {(t_high+w1+t_read)*1n+10p} 0
+ {(t_high+w2)*1n} 0 {(t_high+w2)*1n+10p} 1 {(t_high+w2+t_read)*1n} 1 {(t_high+w2+t_read)*1n+10p} 0
+ {(t_high+w3)*1n} 0 {(t_high+w3)*1n+10p} 2 {(t_high+w3+t_read)*1n} 2 {(t_high+w3+t_read)*1n+10p} 0)

.csparam t_stop={(t_high+w3+t_read+1)*1n}

.save v(out) v(mark) v(sel) v(en) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e) i(vvdd)

.control
set num_threads=1
tran 8p $&t_stop
let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
let idd = -i(vvdd)
write macro.raw v(out) v(mark) v(sel) v(en) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high idd
rusage everything
.endc
.end
