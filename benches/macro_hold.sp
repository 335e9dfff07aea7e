samtrimvco whole macro at its held codes: each core from off at vtune 0.1 and 1.1 V, and at 0.1 V at the crossings

.include ../cells/samtrimvco.spice

* code_low, code_high and crossings are set by benches/macro.py

* schedule, ns
* each core starts from off at its held code, the low core first, and each start-up lasts t_final
* from its enable and ends in a read window of t_read. the sequence runs once at vtune 0.1 V and
* once at 1.1 V, each a transient from its own operating point with both cores off, so the 1.1 V
* run starts with the varactor gates settled at the port.
.param t_read=15 t_final=100 t_gap=35
.param t_on_low0=35 t_end_low0={t_on_low0+t_final+t_read}
.param t_on_high0={t_end_low0+t_gap} t_end_high0={t_on_high0+t_final+t_read}

* supply and macro
* the kit draws mismatch in the order of the instances, so the macro and its load come first, as
* in macro_search.sp, and both runs of a sample hold the same draw
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco

* divider load, 100 fF
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock stopped
vclk clk_src 0 0
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin, 0.1 V until the control block sets 1.1 V
.param vtune_dc=0.1
vvt vtune_src 0 {vtune_dc}
rvt vtune_src vtune 500
cvt vtune 0 10p

* tester's enable through a kit buffer, high for each start-up
ven en_src 0 pwl(0 0
+ {t_on_low0*1n} 0 {t_on_low0*1n+200p} {vdd} {t_end_low0*1n} {vdd} {t_end_low0*1n+200p} 0
+ {t_on_high0*1n} 0 {t_on_high0*1n+200p} {vdd})
xen en en_src vdd 0 sg13g2_buf_2

* core select, moved while the enable is low
.param t_sel_1={t_end_low0+2}
vsel sel_src 0 pwl(0 0 {t_sel_1*1n} 0 {t_sel_1*1n+200p} {vdd})
rsel sel_src sel 200

* held codes through kit buffers, each core's code while sel selects it
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index + 1))}
.func low(index) {bit(code_low, index)*vdd}
.func high(index) {bit(code_high, index)*vdd}
vhold4 hold4 0 pwl(0 {low(4)} {t_sel_1*1n} {low(4)} {t_sel_1*1n+200p} {high(4)})
vhold3 hold3 0 pwl(0 {low(3)} {t_sel_1*1n} {low(3)} {t_sel_1*1n+200p} {high(3)})
vhold2 hold2 0 pwl(0 {low(2)} {t_sel_1*1n} {low(2)} {t_sel_1*1n+200p} {high(2)})
vhold1 hold1 0 pwl(0 {low(1)} {t_sel_1*1n} {low(1)} {t_sel_1*1n+200p} {high(1)})
vhold0 hold0 0 pwl(0 {low(0)} {t_sel_1*1n} {low(0)} {t_sel_1*1n+200p} {high(0)})
xhold4 code4 hold4 vdd 0 sg13g2_buf_2
xhold3 code3 hold3 vdd 0 sg13g2_buf_2
xhold2 code2 hold2 vdd 0 sg13g2_buf_2
xhold1 code1 hold1 vdd 0 sg13g2_buf_2
xhold0 code0 hold0 vdd 0 sg13g2_buf_2

* wire estimates, as for the logic's outputs
cw_code4 code4 0 10f
cw_code3 code3 0 10f
cw_code2 code2 0 10f
cw_code1 code1 0 10f
cw_code0 code0 0 10f
cw_en en 0 10f

* windows at the end of each start-up: 1 at vtune 0.1 V, 3 at 1.1 V
.param mark_level=1 w1={t_end_low0-t_read} w2={t_end_high0-t_read}
vmark mark 0 pwl(0 0
+ {w1*1n} 0 {w1*1n+10p} {mark_level} {t_end_low0*1n-10p} {mark_level} {t_end_low0*1n} 0
+ {w2*1n} 0 {w2*1n+10p} {mark_level} {t_end_high0*1n-10p} {mark_level} {t_end_high0*1n} 0)

.csparam t_stop={t_end_high0*1n} crossings={crossings}

.save v(out) v(mark) v(sel) v(en) v(vtune) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e) i(vvdd)

.control
set num_threads=1
* the kit's rf varactor model halves the time step at the global reltol of 1e-4
option reltol=1e-3
* trapezoidal here, where the rest of the project runs gear. at the 9 ps ceiling, which the
* start-ups at vtune 1.1 V reach, gear reads a 2.44 GHz core 0.62% low and damps it by 0.4% a
* period, against 0.16% and none for trap
option method=trap
* the step ceiling stays at 9 ps. a core that is just starting has a small truncation error, so
* its step grows to the ceiling
tran 8p $&t_stop 0 9p
let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
let idd = -i(vvdd)
write hold.raw v(out) v(mark) v(sel) v(en) v(vtune) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high idd
* reset clears the analysis time, so each circuit reports its own
rusage everything

* the same sequence at vtune 1.1 V. reset puts back the header's reltol and method, so they are
* set again
alterparam vtune_dc = 1.1
alterparam mark_level = 3
reset
option reltol=1e-3 method=trap
tran 8p $&t_stop 0 9p
let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
let idd = -i(vvdd)
write hold_up.raw v(out) v(mark) v(sel) v(en) v(vtune) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high idd
rusage everything

* crossings: the sequence at vtune 0.1 V with the read 135 to 150 ns after each enable.
* crossings holds a bit for each, in the order of the loops
alterparam vtune_dc = 0.1
alterparam mark_level = 1
set mask = "$&crossings"
foreach celsius -40 105
  foreach supply 1.08 1.32
    let wanted = $mask - 2*floor($mask/2)
    let rest = floor($mask/2)
    set mask = "$&rest"
    if wanted = 1
      alterparam vdd = $supply
      alterparam t_final = 135
      reset
      option temp=$celsius reltol=1e-3 method=trap
      tran 8p $&t_stop 0 9p
      let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
      let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
      write held_{$celsius}_{$supply}.raw v(out) v(mark) v(sel) v(en) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high
      rusage everything
    end
  end
end
.endc
.end
