samtrimvco whole macro: trim each core with the logic, then measure over vtune and start-up

.include ../cells/samtrimvco.spice
.include trim_io.inc

* schedule, ns
* each core: enable, trim, five vtune points, then two start-ups
* vtune settles with the base through the varactor block over about 100 ns, so the middle
* points are read at about 0.93, 0.71, 0.48 and 0.24 V rather than at the steps' targets
.param t_core=1000 t_en=20 t_start=60 t_done=620 t_point=30 t_settle=20 t_window=10
.param t_off=30 t_startup=75 t_final=63
.param t_pts={t_done} t_su1={t_done+5*t_point} t_su2={t_su1+t_off+t_startup}
.param t_high={t_core}

* supply and macro
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco

* divider load, 100 fF
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* clock, 100 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin
vvt vtune_src 0 pwl(
+ 0 1.1
+ {(t_pts+1*t_point)*1n} 1.1 {(t_pts+1*t_point)*1n+1n} 0.85
+ {(t_pts+2*t_point)*1n} 0.85 {(t_pts+2*t_point)*1n+1n} 0.6
+ {(t_pts+3*t_point)*1n} 0.6 {(t_pts+3*t_point)*1n+1n} 0.35
+ {(t_pts+4*t_point)*1n} 0.35 {(t_pts+4*t_point)*1n+1n} 0.1
+ {(t_su2+2)*1n} 0.1 {(t_su2+3)*1n} 1.1
+ {(t_high+t_pts+1*t_point)*1n} 1.1 {(t_high+t_pts+1*t_point)*1n+1n} 0.85
+ {(t_high+t_pts+2*t_point)*1n} 0.85 {(t_high+t_pts+2*t_point)*1n+1n} 0.6
+ {(t_high+t_pts+3*t_point)*1n} 0.6 {(t_high+t_pts+3*t_point)*1n+1n} 0.35
+ {(t_high+t_pts+4*t_point)*1n} 0.35 {(t_high+t_pts+4*t_point)*1n+1n} 0.1
+ {(t_high+t_su2+2)*1n} 0.1 {(t_high+t_su2+3)*1n} 1.1 )
rvt vtune_src vtune 500
cvt vtune 0 10p

* enable: trim run, then off and on for each start-up
ven en_src 0 pwl(
+ 0 0 {t_en*1n} 0 {t_en*1n+200p} {vdd}
+ {t_su1*1n} {vdd} {t_su1*1n+200p} 0 {(t_su1+t_off)*1n} 0 {(t_su1+t_off)*1n+200p} {vdd}
+ {t_su2*1n} {vdd} {t_su2*1n+200p} 0 {(t_su2+t_off)*1n} 0 {(t_su2+t_off)*1n+200p} {vdd}
+ {(t_high-10)*1n} {vdd} {(t_high-10)*1n+200p} 0
+ {(t_high+t_en)*1n} 0 {(t_high+t_en)*1n+200p} {vdd}
+ {(t_high+t_su1)*1n} {vdd} {(t_high+t_su1)*1n+200p} 0 {(t_high+t_su1+t_off)*1n} 0 {(t_high+t_su1+t_off)*1n+200p} {vdd}
+ {(t_high+t_su2)*1n} {vdd} {(t_high+t_su2)*1n+200p} 0 {(t_high+t_su2+t_off)*1n} 0 {(t_high+t_su2+t_off)*1n+200p} {vdd} )
ren en_src en 200

* core select, high core in the second half
vsel sel_src 0 pwl(0 0 {(t_high-5)*1n} 0 {(t_high-5)*1n+200p} {vdd})
rsel sel_src sel 200

* logic controls
vrst rst_src 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {t_start*1n-5n} 0 {t_start*1n-4.8n} {vdd} {t_start*1n+5n} {vdd} {t_start*1n+5.2n} 0
+ {(t_high+t_start)*1n-5n} 0 {(t_high+t_start)*1n-4.8n} {vdd} {(t_high+t_start)*1n+5n} {vdd} {(t_high+t_start)*1n+5.2n} 0)
rstart start_src start 200
vload load 0 0
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

* windows: 1 after the trim at each vtune, 2 at the end of each start-up
vmark mark 0 pwl(0 0
+ {(t_pts+0*t_point+t_settle)*1n+10p} 0 {(t_pts+0*t_point+t_settle)*1n+20p} 1 {(t_pts+0*t_point+t_settle+t_window)*1n} 1 {(t_pts+0*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_pts+1*t_point+t_settle)*1n+10p} 0 {(t_pts+1*t_point+t_settle)*1n+20p} 1 {(t_pts+1*t_point+t_settle+t_window)*1n} 1 {(t_pts+1*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_pts+2*t_point+t_settle)*1n+10p} 0 {(t_pts+2*t_point+t_settle)*1n+20p} 1 {(t_pts+2*t_point+t_settle+t_window)*1n} 1 {(t_pts+2*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_pts+3*t_point+t_settle)*1n+10p} 0 {(t_pts+3*t_point+t_settle)*1n+20p} 1 {(t_pts+3*t_point+t_settle+t_window)*1n} 1 {(t_pts+3*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_pts+4*t_point+t_settle)*1n+10p} 0 {(t_pts+4*t_point+t_settle)*1n+20p} 1 {(t_pts+4*t_point+t_settle+t_window)*1n} 1 {(t_pts+4*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_su1+t_off+t_final)*1n} 0 {(t_su1+t_off+t_final)*1n+10p} 2 {(t_su1+t_off+t_final+t_window)*1n} 2 {(t_su1+t_off+t_final+t_window)*1n+10p} 0
+ {(t_su2+t_off+t_final)*1n} 0 {(t_su2+t_off+t_final)*1n+10p} 2 {(t_su2+t_off+t_final+t_window)*1n} 2 {(t_su2+t_off+t_final+t_window)*1n+10p} 0
+ {(t_high+t_pts+0*t_point+t_settle)*1n+10p} 0 {(t_high+t_pts+0*t_point+t_settle)*1n+20p} 1 {(t_high+t_pts+0*t_point+t_settle+t_window)*1n} 1 {(t_high+t_pts+0*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_high+t_pts+1*t_point+t_settle)*1n+10p} 0 {(t_high+t_pts+1*t_point+t_settle)*1n+20p} 1 {(t_high+t_pts+1*t_point+t_settle+t_window)*1n} 1 {(t_high+t_pts+1*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_high+t_pts+2*t_point+t_settle)*1n+10p} 0 {(t_high+t_pts+2*t_point+t_settle)*1n+20p} 1 {(t_high+t_pts+2*t_point+t_settle+t_window)*1n} 1 {(t_high+t_pts+2*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_high+t_pts+3*t_point+t_settle)*1n+10p} 0 {(t_high+t_pts+3*t_point+t_settle)*1n+20p} 1 {(t_high+t_pts+3*t_point+t_settle+t_window)*1n} 1 {(t_high+t_pts+3*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_high+t_pts+4*t_point+t_settle)*1n+10p} 0 {(t_high+t_pts+4*t_point+t_settle)*1n+20p} 1 {(t_high+t_pts+4*t_point+t_settle+t_window)*1n} 1 {(t_high+t_pts+4*t_point+t_settle+t_window)*1n+10p} 0
+ {(t_high+t_su1+t_off+t_final)*1n} 0 {(t_high+t_su1+t_off+t_final)*1n+10p} 2 {(t_high+t_su1+t_off+t_final+t_window)*1n} 2 {(t_high+t_su1+t_off+t_final+t_window)*1n+10p} 0
+ {(t_high+t_su2+t_off+t_final)*1n} 0 {(t_high+t_su2+t_off+t_final)*1n+10p} 2 {(t_high+t_su2+t_off+t_final+t_window)*1n} 2 {(t_high+t_su2+t_off+t_final+t_window)*1n+10p} 0 )

.csparam t_stop={(2*t_core-10)*1n}

.save v(out) v(mark) v(sel) v(en) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.col_low) v(xdut.xlow.e) v(xdut.col_high) v(xdut.xhigh.e) i(vvdd)

.control
tran 8p $&t_stop
let vce_low = v(xdut.col_low) - v(xdut.xlow.e)
let vce_high = v(xdut.col_high) - v(xdut.xhigh.e)
let idd = -i(vvdd)
write macro.raw v(out) v(mark) v(sel) v(en) v(vtune) v(done_a) v(pass_a) v(code0) v(code1) v(code2) v(code3) v(code4) vce_low vce_high idd
rusage everything
.endc
.end
