samtrimvco held codes: trim both cores at vtune 0.1 V with the logic and print the codes

.include ../cells/samtrimvco.spice
.include trim_io.inc

* schedule, ns
.param t_core=600 t_en=20 t_start=60 t_done=560

vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

vvt vtune_src 0 0.1
rvt vtune_src vtune 500
cvt vtune 0 10p

ven en_src 0 pwl(0 0 {t_en*1n} 0 {t_en*1n+200p} {vdd} {(t_core-10)*1n} {vdd} {(t_core-10)*1n+200p} 0
+ {(t_core+t_en)*1n} 0 {(t_core+t_en)*1n+200p} {vdd})
ren en_src en 200
vsel sel_src 0 pwl(0 0 {(t_core-5)*1n} 0 {(t_core-5)*1n+200p} {vdd})
rsel sel_src sel 200

vrst rst_src 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {t_start*1n-5n} 0 {t_start*1n-4.8n} {vdd} {t_start*1n+5n} {vdd} {t_start*1n+5.2n} 0
+ {(t_core+t_start)*1n-5n} 0 {(t_core+t_start)*1n-4.8n} {vdd} {(t_core+t_start)*1n+5n} {vdd} {(t_core+t_start)*1n+5.2n} 0)
rstart start_src start 200
vload load 0 0
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

.csparam t_stop={2*t_core*1n}
.csparam t_read_low={t_done*1n}
.csparam t_read_high={(t_core+t_done)*1n}
.csparam half={vdd/2}
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(done_a) v(pass_a)

.control
set num_threads=1
tran 8p $&t_stop
let trim_code_low = 0
let trim_code_high = 0
let weight = 1
foreach bit 0 1 2 3 4
  meas tran level_low find v(code$bit) at=$&t_read_low
  meas tran level_high find v(code$bit) at=$&t_read_high
  let trim_code_low = trim_code_low + weight*(level_low gt half)
  let trim_code_high = trim_code_high + weight*(level_high gt half)
  let weight = 2*weight
end
meas tran done_level_low find v(done_a) at=$&t_read_low
meas tran done_level_high find v(done_a) at=$&t_read_high
let trim_done_low = done_level_low gt half
let trim_done_high = done_level_high gt half
print trim_code_low trim_code_high trim_done_low trim_done_high
rusage everything
.endc
.end
