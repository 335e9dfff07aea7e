bias_dac code sweep into the replica's input diode

.param code=0
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* supply
vvdd vcc 0 {vdd}
.include iref_source.inc

* code through kit buffers
vcode4 code4_source 0 {vdd*bit(code, 4)}
vcode3 code3_source 0 {vdd*bit(code, 3)}
vcode2 code2_source 0 {vdd*bit(code, 2)}
vcode1 code1_source 0 {vdd*bit(code, 1)}
vcode0 code0_source 0 {vdd*bit(code, 0)}
rcode4 code4_source code4_input 1k
rcode3 code3_source code3_input 1k
rcode2 code2_source code2_input 1k
rcode1 code1_source code1_input 1k
rcode0 code0_source code0_input 1k
xbuffer_code4 code4 code4_input vcc 0 sg13g2_buf_2
xbuffer_code3 code3 code3_input vcc 0 sg13g2_buf_2
xbuffer_code2 code2 code2_input vcc 0 sg13g2_buf_2
xbuffer_code1 code1 code1_input vcc 0 sg13g2_buf_2
xbuffer_code0 code0 code0_input vcc 0 sg13g2_buf_2

xdut iref code4 code3 code2 code1 code0 idac_dut 0 bias_dac
vidac idac idac_dut 0

* input diode of the replica's self-cascode mirror
xdiode_top diode_shield idac vcc vcc sg13_lv_pmos w=400u l=0.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
xdiode idac idac diode_shield vcc sg13_lv_pmos w=2400u l=0.5u ng=120 as=462p ad=456p ps=2486u pd=2446u

.control
set num_threads=1
let idac_all = vector(32)
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  op
  let const.idac_all[$value] = i(vidac)
end
setplot const
let steps = idac_all[1,31] - idac_all[0,30]
let step_min_ua = vecmin(steps)*1e6
let step_max_ua = vecmax(steps)*1e6
let lsb_ua = (idac_all[31] - idac_all[0])/31*1e6
let idac_31_ua = idac_all[31]*1e6
let idac_0_ua = idac_all[0]*1e6
echo "step_min_ua = $&step_min_ua"
echo "step_max_ua = $&step_max_ua"
echo "lsb_ua = $&lsb_ua"
echo "idac_31_ua = $&idac_31_ua"
echo "idac_0_ua = $&idac_0_ua"
.endc
.end
