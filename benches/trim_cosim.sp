trim logic co-simulation, two searches against a stand-in comparator

.include trim_io.inc

vvdd vdd 0 {vdd}

* clock, 100 MHz
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_source clk 50
cw_clk clk 0 20f

* controls
* Searches start on the edges at 52 ns (low core) and 712 ns (high core).
* The registers are read back at 1350 ns (low) and 1390 ns (high), and
* code 5 is loaded into the high core on the edge at 1412 ns.
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 45n 0 45.1n {vdd} 57n {vdd} 57.1n 0 705n 0 705.1n {vdd} 717n {vdd} 717.1n 0)
rstart start_source start 1k
vsel sel_source 0 pwl(0 0 680n 0 680.1n {vdd} 1320n {vdd} 1320.1n 0 1360n 0 1360.1n {vdd})
rsel sel_source sel 1k
vload load_source 0 pwl(0 0 1405n 0 1405.1n {vdd} 1417n {vdd} 1417.1n 0)
rload load_source load 1k
vcode_in code_in_source 0 pwl(0 0 1400n 0 1400.1n {vdd})
rcode_in4 0 code_in4 1k
rcode_in3 0 code_in3 1k
rcode_in2 code_in_source code_in2 1k
rcode_in1 0 code_in1 1k
rcode_in0 code_in_source code_in0 1k
vtester_en tester_en_source 0 {vdd}
rtester_en tester_en_source tester_en 1k

* stand-in detector and comparator
* The amplitude is 20 mV a code step while the logic's run holds the core on, and settles with
* a 5 ns time constant.
* The low core clears its threshold from code 13 and the high core from code 22, so the searches
* hold 14 and 23.
bamplitude amplitude_source 0 v=0.02*(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))*v(en)/({vdd}*{vdd})
ramplitude amplitude_source amplitude 1k
camplitude amplitude 0 5p
bthreshold threshold 0 v=0.02*(12.5 + 9*v(sel)/{vdd})
bcomparator cmp_source 0 v={vdd}*(0.5 + 0.5*tanh((v(amplitude) - v(threshold))/2m))
rcomparator cmp_source cmp 2k

.option noinit

.control
tran 1n 1460n

let half = mean(v(vdd))/2
let lines = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
let done_line = v(done_a) gt half
let pass_line = v(pass_a) gt half
let run_line = v(en) gt half

meas tran code_low find lines at=1350n
meas tran done_low find done_line at=1350n
meas tran pass_low find pass_line at=1350n
meas tran code_high find lines at=1390n
meas tran done_high find done_line at=1390n
meas tran pass_high find pass_line at=1390n
meas tran code_loaded find lines at=1450n
meas tran done_loaded find done_line at=1450n
meas tran run_share avg run_line from=52n to=652n
meas tran low_done_at when done_line=0.5 rise=1
meas tran high_done_at when done_line=0.5 rise=2

* A search takes six trials of WAIT_CYCLES + 2 edges, 60 at the default wait.
let search_cycles_low = floor((low_done_at - 52n)/10n + 0.5)
let search_cycles_high = floor((high_done_at - 712n)/10n + 0.5)
let low_errors = (code_low ne 14) + (done_low ne 1) + (pass_low ne 1) + (search_cycles_low ne 60)
let high_errors = (code_high ne 23) + (done_high ne 1) + (pass_high ne 1) + (search_cycles_high ne 60)
* the core is off for the first three periods of each of the six trials
let run_errors = abs(run_share - 0.7) gt 0.02
let cosim_errors = low_errors + high_errors + (code_loaded ne 5) + (done_loaded ne 0) + run_errors
print search_cycles_low search_cycles_high run_share cosim_errors
.endc

.end
