samtrimvco whole macro, production trim: search each core at vtune 0.1 V at 27 C and 1.2 V

.include ../cells/samtrimvco.spice

* production trim condition, whatever the corner's supply; the temperature is set in .control
.param vdd=1.2

* schedule, ns
* each search starts on the clock edge at t_search and runs six trials of t_trial (WAIT_CYCLES + 2
* periods) at vtune 0.1 V. the code sits at 16 from reset, so the first trial starts settled.
* after both searches the tester selects each core in turn and reads its code, done and pass.
.param t_trial=100
.param t_search_low=55 t_done_low={t_search_low+6*t_trial+5}
.param t_search_high={t_done_low+20} t_done_high={t_search_high+6*t_trial+5}
.param t_sel_1={t_done_low+2} t_sel_2={t_done_high+2} t_sel_3={t_done_high+15}
.param t_read=7 t_read_low={t_sel_2+3} t_read_high={t_sel_3+3}

* supply and macro
* the kit draws mismatch in the order of the instances, so the macro and its load come first, as
* in macro_hold.sp, and both runs of a sample hold the same draw
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco

* divider load, 100 fF
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc
.include trim_io.inc

* clock, 100 MHz through 50 ohm, rising at 5 ns + k 10 ns, running only for each search
* the tester stops it between searches, which keeps the comparator's edges out of the trials
.param clocks_low={floor((t_done_low+5)/10)} clocks_high={floor((t_done_high+15-t_search_high)/10)}
vclk_low clk_mid 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n {clocks_low})
vclk_high clk_src clk_mid pulse(0 {vdd} {(t_search_high-10)*1n} 100p 100p 4.9n 10n {clocks_high})
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin
vvt vtune_src 0 0.1
rvt vtune_src vtune 500
cvt vtune 0 10p

* tester's enable, high through each search
* it reaches the macro's en through the logic's run and a kit buffer, so that each trial starts
* its core from off
ven en_src 0 pwl(0 0
+ {(t_search_low+1)*1n} 0 {(t_search_low+1)*1n+200p} {vdd} {t_done_low*1n} {vdd} {t_done_low*1n+200p} 0
+ {(t_search_high+1)*1n} 0 {(t_search_high+1)*1n+200p} {vdd} {t_done_high*1n} {vdd} {t_done_high*1n+200p} 0)
ren en_src tester_en 200

* core select, moved while the tester's enable is low
vsel sel_src 0 pwl(0 0 {t_sel_1*1n} 0 {t_sel_1*1n+200p} {vdd} {t_sel_2*1n} {vdd} {t_sel_2*1n+200p} 0
+ {t_sel_3*1n} 0 {t_sel_3*1n+200p} {vdd})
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

* read-out windows, 2 while the tester reads a core
vmark mark 0 pwl(0 0
+ {t_read_low*1n} 0 {t_read_low*1n+10p} 2 {(t_read_low+t_read)*1n-10p} 2 {(t_read_low+t_read)*1n} 0
+ {t_read_high*1n} 0 {t_read_high*1n+10p} 2 {(t_read_high+t_read)*1n-10p} 2 {(t_read_high+t_read)*1n} 0)

.csparam t_stop={(t_read_high+t_read+2)*1n}

.save v(out) v(mark) v(sel) v(en) v(start) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set num_threads=1
* production trim condition; the kit's temper expressions follow on the next analysis
option temp=27
* the kit's rf varactor model halves the time step at the global reltol of 1e-4, and the search
* reads swings alone. over both searches at slow_cold, reltol 2e-3 with an 18 ps step ceiling
* read each trial of a running core within 0.16% of 1e-4 with 9 ps at the same code. the high
* core's trial at code 27 reads 500.1 to 500.5 mVpp at every tolerance from 1e-4 to 3e-3 and
* ceiling from 4.5 to 18 ps, on the threshold, so it clears under some and not others, and the
* held code is 28 or 29
option reltol=2e-3
* trapezoidal here, where the rest of the project runs gear, because gear damps a core whose
* step sits at the ceiling and trap does not
option method=trap
* a core that is just starting has a small truncation error, so its step grows to the ceiling
tran 8p $&t_stop 0 18p
write search.raw v(out) v(mark) v(sel) v(en) v(start) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4)
rusage everything
.endc
.end
