samtrimvco whole macro: trim each core at vtune 0.1 V, then start each up from off at vtune 0.1 and 1.1 V

.include ../cells/samtrimvco.spice
.include trim_io.inc

* schedule, ns
* each search starts on the clock edge at t_search and runs six trials of t_trial (WAIT_CYCLES + 2
* periods) at vtune 0.1 V. the code sits at 16 from reset, so the first trial starts settled.
* after both searches each core starts from off at its held code, first at vtune 0.1 V and then,
* after the tuning port has moved with both cores off, at 1.1 V. every start-up ends in a read
* window. the high core's off time before its 0.1 V start-up is about 130 ns, enough for its base
* and swing but not for its hold node, which relaxes over about 0.4 us.
* the low core's gate settles through 3.3 kohm and its 24 pF block with a time constant near 80 ns,
* so the tuning port gets five of them.
.param t_trial=100 t_read=15 t_port=400 t_final=50 t_gap=35
.param t_search_low=55 t_done_low={t_search_low+6*t_trial+5}
.param t_search_high={t_done_low+20} t_done_high={t_search_high+6*t_trial+5}
.param t_on_low0={t_done_high+t_gap} t_end_low0={t_on_low0+t_final+t_read}
.param t_on_high0={t_end_low0+t_gap} t_end_high0={t_on_high0+t_final+t_read}
.param t_up={t_end_high0}
.param t_on_low1={t_up+t_port} t_end_low1={t_on_low1+t_final+t_read}
.param t_on_high1={t_end_low1+2} t_end_high1={t_on_high1+t_final+t_read}

* supply and macro
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco

* divider load, 100 fF
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* clock, 100 MHz through 50 ohm, rising at 5 ns + k 10 ns, running only for each search
* the tester stops it between searches, which keeps the comparator's edges out of the reads
.param clocks_low={floor((t_done_low+5)/10)} clocks_high={floor((t_done_high+15-t_search_high)/10)}
vclk_low clk_mid 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n {clocks_low})
vclk_high clk_src clk_mid pulse(0 {vdd} {(t_search_high-10)*1n} 100p 100p 4.9n 10n {clocks_high})
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin
vvt vtune_src 0 pwl(0 0.1 {t_up*1n} 0.1 {t_up*1n+1n} 1.1)
rvt vtune_src vtune 500
cvt vtune 0 10p

* tester's enable: each search, then each start-up
* it reaches the macro's en through the logic's run and a kit buffer, so that each trial of a
* search starts its core from off
ven en_src 0 pwl(0 0
+ {(t_search_low+1)*1n} 0 {(t_search_low+1)*1n+200p} {vdd} {t_done_low*1n} {vdd} {t_done_low*1n+200p} 0
+ {(t_search_high+1)*1n} 0 {(t_search_high+1)*1n+200p} {vdd} {t_done_high*1n} {vdd} {t_done_high*1n+200p} 0
+ {t_on_low0*1n} 0 {t_on_low0*1n+200p} {vdd} {t_end_low0*1n} {vdd} {t_end_low0*1n+200p} 0
+ {t_on_high0*1n} 0 {t_on_high0*1n+200p} {vdd} {t_end_high0*1n} {vdd} {t_end_high0*1n+200p} 0
+ {t_on_low1*1n} 0 {t_on_low1*1n+200p} {vdd} {t_end_low1*1n} {vdd} {t_end_low1*1n+200p} 0
+ {t_on_high1*1n} 0 {t_on_high1*1n+200p} {vdd})
ren en_src tester_en 200

* core select, moved while the tester's enable is low
.param t_sel_1={t_done_low+2} t_sel_2={t_done_high+2} t_sel_3={t_end_low0+2} t_sel_4={t_end_high0+2}
.param t_sel_5={t_end_low1+1}
vsel sel_src 0 pwl(0 0 {t_sel_1*1n} 0 {t_sel_1*1n+200p} {vdd} {t_sel_2*1n} {vdd} {t_sel_2*1n+200p} 0
+ {t_sel_3*1n} 0 {t_sel_3*1n+200p} {vdd} {t_sel_4*1n} {vdd} {t_sel_4*1n+200p} 0
+ {t_sel_5*1n} 0 {t_sel_5*1n+200p} {vdd})
rsel sel_src sel 200

* logic controls
* start is high across the edges at t_search_low and t_search_high alone
vrst rst_src 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {t_search_low*1n-3n} 0 {t_search_low*1n-2.8n} {vdd} {t_search_low*1n+3n} {vdd} {t_search_low*1n+3.2n} 0
+ {t_search_high*1n-3n} 0 {t_search_high*1n-2.8n} {vdd} {t_search_high*1n+3n} {vdd} {t_search_high*1n+3.2n} 0)
rstart start_src start 200
vload load 0 0
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

* windows: 1 at the end of each start-up at vtune 0.1 V, 3 at the end of each at 1.1 V
.param w1={t_end_low0-t_read} w2={t_end_high0-t_read} w3={t_end_low1-t_read} w4={t_end_high1-t_read}
vmark mark 0 pwl(0 0
+ {w1*1n} 0 {w1*1n+10p} 1 {t_end_low0*1n-10p} 1 {t_end_low0*1n} 0
+ {w2*1n} 0 {w2*1n+10p} 1 {t_end_high0*1n-10p} 1 {t_end_high0*1n} 0
+ {w3*1n} 0 {w3*1n+10p} 3 {t_end_low1*1n-10p} 3 {t_end_low1*1n} 0
+ {w4*1n} 0 {w4*1n+10p} 3 {t_end_high1*1n-10p} 3 {t_end_high1*1n} 0)

.csparam t_stop={t_end_high1*1n}

.save v(out) v(mark) v(sel) v(en) v(start) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e) i(vvdd)

.control
set num_threads=1
* the kit's rf varactor model halves the time step at the global reltol of 1e-4. over the low
* core's search at tt, 1e-3 moved the held code's frequency by 0.07% and its swing by 0.2%
option reltol=1e-3
* trapezoidal here, where the rest of the project runs gear. at the 9 ps ceiling, which the
* start-ups at vtune 1.1 V reach, gear reads a 2.44 GHz core 0.62% low and damps it by 0.4% a
* period, against 0.16% and none for trap. on the extracted macro at tt trap read the band
* bottoms 9 and 12 MHz higher, held the same codes and took 628 CPU-seconds against 793
option method=trap
* the step ceiling stays at 9 ps. a core that is just starting has a small truncation error, so
* its step grows to the ceiling. a ceiling of 8 ps lands on the clock's breakpoint at 70 ns and
* stops on a time step too small
tran 8p $&t_stop 0 9p
let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
let idd = -i(vvdd)
write macro.raw v(out) v(mark) v(sel) v(en) v(start) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high idd
rusage everything
.endc
.end
