samtrimvco pushing, second run: each core held at its trimmed code, supply stepped at vtune 0.6 V

.include ../cells/samtrimvco.spice

* trimmed codes, set by benches/pushing.py from the first run
.param code_low=0 code_high=0
* supply step of 60 mV that stays within 1.08 to 1.32 V
.param vdd_step={vdd < 1.29 ? vdd+0.06 : vdd-0.06}

* schedule, ns
.param t_core=130 t_en=5 t_first=45 t_step=70 t_second=95 t_window=20

vvdd vdd 0 pwl(0 {vdd} {t_step*1n} {vdd} {t_step*1n+2n} {vdd_step}
+ {(t_core-5)*1n} {vdd_step} {(t_core-3)*1n} {vdd}
+ {(t_core+t_step)*1n} {vdd} {(t_core+t_step)*1n+2n} {vdd_step})
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock stopped
vclk clk_src 0 0
rclk clk_src clk 50

vvt vtune_src 0 0.6
rvt vtune_src vtune 500
cvt vtune 0 10p

ven en_src 0 pwl(0 0 {t_en*1n} 0 {t_en*1n+200p} {vdd} {(t_core-10)*1n} {vdd} {(t_core-10)*1n+200p} 0
+ {(t_core+t_en)*1n} 0 {(t_core+t_en)*1n+200p} {vdd})
ren en_src en 200
vsel sel_src 0 pwl(0 0 {(t_core-5)*1n} 0 {(t_core-5)*1n+200p} {vdd})
rsel sel_src sel 200

* held codes through kit buffers, as the tester applies them
.param b0l={code_low-2*floor(code_low/2)} b1l={floor(code_low/2)-2*floor(code_low/4)} b2l={floor(code_low/4)-2*floor(code_low/8)}
.param b3l={floor(code_low/8)-2*floor(code_low/16)} b4l={floor(code_low/16)}
.param b0h={code_high-2*floor(code_high/2)} b1h={floor(code_high/2)-2*floor(code_high/4)} b2h={floor(code_high/4)-2*floor(code_high/8)}
.param b3h={floor(code_high/8)-2*floor(code_high/16)} b4h={floor(code_high/16)}
vhold0 hold0 0 pwl(0 {b0l*vdd} {(t_core-5)*1n} {b0l*vdd} {(t_core-5)*1n+100p} {b0h*vdd})
vhold1 hold1 0 pwl(0 {b1l*vdd} {(t_core-5)*1n} {b1l*vdd} {(t_core-5)*1n+100p} {b1h*vdd})
vhold2 hold2 0 pwl(0 {b2l*vdd} {(t_core-5)*1n} {b2l*vdd} {(t_core-5)*1n+100p} {b2h*vdd})
vhold3 hold3 0 pwl(0 {b3l*vdd} {(t_core-5)*1n} {b3l*vdd} {(t_core-5)*1n+100p} {b3h*vdd})
vhold4 hold4 0 pwl(0 {b4l*vdd} {(t_core-5)*1n} {b4l*vdd} {(t_core-5)*1n+100p} {b4h*vdd})
xhold0 code0 hold0 vdd 0 sg13g2_buf_2
xhold1 code1 hold1 vdd 0 sg13g2_buf_2
xhold2 code2 hold2 vdd 0 sg13g2_buf_2
xhold3 code3 hold3 vdd 0 sg13g2_buf_2
xhold4 code4 hold4 vdd 0 sg13g2_buf_2

* windows: 1 at the first supply, 2 at the second
vmark mark 0 pwl(0 0
+ {t_first*1n} 0 {t_first*1n+10p} 1 {(t_first+t_window)*1n} 1 {(t_first+t_window)*1n+10p} 0
+ {t_second*1n} 0 {t_second*1n+10p} 2 {(t_second+t_window)*1n} 2 {(t_second+t_window)*1n+10p} 0
+ {(t_core+t_first)*1n} 0 {(t_core+t_first)*1n+10p} 1 {(t_core+t_first+t_window)*1n} 1 {(t_core+t_first+t_window)*1n+10p} 0
+ {(t_core+t_second)*1n} 0 {(t_core+t_second)*1n+10p} 2 {(t_core+t_second+t_window)*1n} 2 {(t_core+t_second+t_window)*1n+10p} 0)

* time step held under a period over 200 in every window
.csparam t_stop={(2*t_core)*1n}
.save v(out) v(mark) v(sel) v(vdd)

.control
tran 0.5p $&t_stop 0 1.5p
write hold.raw v(out) v(mark) v(sel) v(vdd)
rusage everything
.endc
.end
