samtrimvco pushing, one core held at its trimmed code at vtune 0.6 V and one supply

.include ../cells/samtrimvco.spice

* set by benches/pushing.py for each run
.param code=0 core_high=0 supply={vdd} en_delay=0

* schedule, ns
* en rises after time zero, since a transient has no noise to start the core from its operating point
.param t_en={5+en_delay} t_window=50 t_length=21

vvdd vdd 0 {supply}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock stopped
vclk clk_src 0 0
rclk clk_src clk 50

vvt vtune_src 0 0.6
rvt vtune_src vtune 500
cvt vtune 0 10p

ven en_src 0 pwl(0 0 {t_en*1n} 0 {t_en*1n+200p} {supply})
ren en_src en 200
vsel sel_src 0 {core_high*supply}
rsel sel_src sel 200

* held code through kit buffers, as the tester applies it
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
vhold0 hold0 0 {b0*supply}
vhold1 hold1 0 {b1*supply}
vhold2 hold2 0 {b2*supply}
vhold3 hold3 0 {b3*supply}
vhold4 hold4 0 {b4*supply}
xhold0 code0 hold0 vdd 0 sg13g2_buf_2
xhold1 code1 hold1 vdd 0 sg13g2_buf_2
xhold2 code2 hold2 vdd 0 sg13g2_buf_2
xhold3 code3 hold3 vdd 0 sg13g2_buf_2
xhold4 code4 hold4 vdd 0 sg13g2_buf_2

* window, at the same time in every run
vmark mark 0 pwl(0 0 {t_window*1n} 0 {t_window*1n+10p} 1 {(t_window+t_length)*1n} 1 {(t_window+t_length)*1n+10p} 0)

* time step held under a period over 200 for the whole run
.csparam t_stop={(t_window+t_length+1)*1n}
.save v(out) v(mark) v(sel) v(vdd)

.control
set num_threads=1
tran 1.5p $&t_stop 0 1.5p
write hold.raw v(out) v(mark) v(sel) v(vdd)
rusage everything
.endc
.end
