band_switch steering pair on the base of a core

* supply
vvdd vcc 0 {vdd}

* en and sel through kit buffers, low base selected at 5 ns and high base at 65 ns
ven en_source 0 pwl(0 0 5n 0 5.2n {vdd})
vsel sel_source 0 pwl(0 0 65n 0 65.2n {vdd})
ren en_source en_input 1k
rsel sel_source sel_input 1k
xbuffer_en en en_input vcc 0 sg13g2_buf_2
xbuffer_sel sel sel_input vcc 0 sg13g2_buf_2

* replica output through its 1/gm at 1.2 mA
* 0.8 V is the lowest base level of the three corners, where the pair has the least drive.
vreplica replica 0 0.8
rreplica replica vbias 22

* each base: the bypass and base-side block of a core, and a load that draws about the
* replica's whole current through the pair, so that its drop reads well above the noise
xbypass_low base_low 0 cap_cmim w=115u l=115u
vload_low base_low load_low 0
xload_low load_low 0 0 rppd w=2u l=5.5u b=0
xbypass_high base_high 0 cap_cmim w=115u l=115u
vload_high base_high load_high 0
xload_high load_high 0 0 rppd w=2u l=5.5u b=0

* follower bias inputs of ef_buffer
cen_low en_low 0 20f
cen_high en_high 0 20f

xdut vbias sel en base_low base_high en_low en_high vcc 0 band_switch

.control
set num_threads=1
tran 20p 125n

* low base selected
meas tran base_low_v find v(base_low) at=60n
meas tran vbias_low_v find v(vbias) at=60n
meas tran load_low_a find i(vload_low) at=60n
meas tran base_low_t90 when v(base_low)=0.9*base_low_v rise=1
meas tran en_low_v find v(en_low) at=60n

* high base selected, low base clamped
meas tran base_high_v find v(base_high) at=120n
meas tran vbias_high_v find v(vbias) at=120n
meas tran load_high_a find i(vload_high) at=120n
meas tran base_high_t90 when v(base_high)=0.9*base_high_v rise=1
meas tran base_idle_v find v(base_low) at=120n

let ron_low_ohm = (vbias_low_v - base_low_v)/load_low_a
let ron_high_ohm = (vbias_high_v - base_high_v)/load_high_a
let ron_max_ohm = max(ron_low_ohm, ron_high_ohm)
let t90_low_ns = (base_low_t90 - 5.1e-9)*1e9
let t90_high_ns = (base_high_t90 - 65.1e-9)*1e9
let base_idle_mv = base_idle_v*1e3
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "t90_low_ns = $&t90_low_ns"
echo "t90_high_ns = $&t90_high_ns"
echo "base_idle_mv = $&base_idle_mv"
echo "en_low_v = $&en_low_v"
.endc
.end
