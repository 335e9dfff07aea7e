trim logic co-simulation, two searches against a stand-in comparator

.include trim_io.inc

vvdd vdd 0 {vdd}

* clock, 100 MHz
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_source clk 50
cw_clk clk 0 20f

* controls
* Searches start on the edges at 52 ns (low core) and 612 ns (high core).
* The registers are read back at 1150 ns (low) and 1190 ns (high), and
* code 5 is loaded into the high core on the edge at 1212 ns.
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 45n 0 45.1n {vdd} 57n {vdd} 57.1n 0 605n 0 605.1n {vdd} 617n {vdd} 617.1n 0)
rstart start_source start 1k
vsel sel_source 0 pwl(0 0 560n 0 560.1n {vdd} 1120n {vdd} 1120.1n 0 1160n 0 1160.1n {vdd})
rsel sel_source sel 1k
vload load_source 0 pwl(0 0 1205n 0 1205.1n {vdd} 1217n {vdd} 1217.1n 0)
rload load_source load 1k
vcode_in code_in_source 0 pwl(0 0 1200n 0 1200.1n {vdd})
rcode_in4 0 code_in4 1k
rcode_in3 0 code_in3 1k
rcode_in2 code_in_source code_in2 1k
rcode_in1 0 code_in1 1k
rcode_in0 code_in_source code_in0 1k

* stand-in detector and comparator
* The amplitude is 20 mV a code step and settles with a 5 ns time constant.
* The low core clears its threshold from code 13 and the high core from code 22.
bamplitude amplitude_source 0 v=0.02*(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/{vdd}
ramplitude amplitude_source amplitude 1k
camplitude amplitude 0 5p
bthreshold threshold 0 v=0.02*(12.5 + 9*v(sel)/{vdd})
bcomparator cmp_source 0 v={vdd}*(0.5 + 0.5*tanh((v(amplitude) - v(threshold))/2m))
rcomparator cmp_source cmp 2k

.option noinit

.control
tran 1n 1260n

let half = mean(v(vdd))/2
let lines = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
let done_line = v(done_a) gt half
let pass_line = v(pass_a) gt half

meas tran code_low find lines at=1150n
meas tran done_low find done_line at=1150n
meas tran pass_low find pass_line at=1150n
meas tran code_high find lines at=1190n
meas tran done_high find done_line at=1190n
meas tran pass_high find pass_line at=1190n
meas tran code_loaded find lines at=1250n
meas tran done_loaded find done_line at=1250n
meas tran low_done_at when done_line=0.5 rise=1
meas tran high_done_at when done_line=0.5 rise=2

* A search takes six trials of WAIT_CYCLES + 2 edges, 48 at the default wait.
let search_cycles_low = floor((low_done_at - 52n)/10n + 0.5)
let search_cycles_high = floor((high_done_at - 612n)/10n + 0.5)
let low_errors = (code_low ne 13) + (done_low ne 1) + (pass_low ne 1) + (search_cycles_low ne 48)
let high_errors = (code_high ne 22) + (done_high ne 1) + (pass_high ne 1) + (search_cycles_high ne 48)
let cosim_errors = low_errors + high_errors + (code_loaded ne 5) + (done_loaded ne 0)
print search_cycles_low search_cycles_high cosim_errors
.endc

.end
