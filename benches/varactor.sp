samtrimvco varactor networks: capacitance and q against vtune, rf and default models, driven capacitance and tuning port

.param f0=2.8e9 vtpoint=10 vt={vtpoint/100} adrive=0.5

* vfix from ref_bias, loaded by both cores' networks
vvdd vdd 0 {vdd}
isource 0 iref dc 20u
.include iref_diode.inc
xbias iref vfix vdet isink vdd 0 ref_bias

* both cores with their devices off, so that only the tuning branches carry signal
* the coil ports sit at vcc as in the macro and are driven through 50 ohm
vvt vtune_src 0 dc {vt} ac 0
rvt vtune_src vtune 500
cvt vtune 0 10p
vcol col 0 {vdd}
vcoil_low coil_src_low 0 dc {vdd} ac 1 sin({vdd} {adrive} {f0})
rcoil_low coil_src_low coil_low 50
xlow col coil_low emit_low 0 vtune vfix 0 vco_core_low
vcoil_high coil_src_high 0 dc {vdd} ac 1 sin({vdd} {adrive} {f0})
rcoil_high coil_src_high coil_high 50
xhigh col coil_high emit_high 0 vtune vfix 0 vco_core_high
remit_low emit_low 0 20
remit_high emit_high 0 20

* copies of the gate resistors, for their values at the corner
vrcopy_low rcopy_low 0 1
xrcopy_low rcopy_low 0 0 rppd w=1u l=12.9u b=0
vrcopy_high rcopy_high 0 1
xrcopy_high rcopy_high 0 0 rppd w=1u l=19.7u b=0

* one rf cell in each model, gate at vtune and source and drain held at vfix as in the cores
vgate_rf gate_rf 0 dc {vt} ac 1
xunit_rf sd_rf gate_rf sd_rf 0 sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xhold_rf sd_rf 0 cap_cmim w=121.1u l=121.1u
xfix_rf sd_rf vfix 0 rppd w=0.5u l=40u b=0
vgate_default gate_default 0 dc {vt} ac 1
xunit_default sd_default gate_default sd_default 0 sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=0 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xhold_default sd_default 0 cap_cmim w=121.1u l=121.1u
xfix_default sd_default vfix 0 rppd w=0.5u l=40u b=0

.control
set num_threads=1
let omega = 2*pi*2.8e9
let cells_low = 24
let cells_high = 26
let coil_low_ohm = 2*pi*2.8e9*5.1e-9/10
let coil_high_ohm = 2*pi*2.8e9*3.95e-9/10

* small signal at 2.8 GHz
foreach point 10 30 50 60 70 90 110
  alterparam vtpoint = $point
  reset
  op
  let rg_low = -1/i(vrcopy_low)
  let rg_high = -1/i(vrcopy_high)
  set rgl = "$&rg_low"
  set rgh = "$&rg_high"
  ac lin 1 2.8e9 2.8e9
  let y_rf = -i(vgate_rf)
  let y_default = -i(vgate_default)
  let i_low = -i(vcoil_low)
  let i_high = -i(vcoil_high)
  let z_low = v(coil_low)/i_low
  let z_high = v(coil_high)/i_high
  let c_rf = real(imag(y_rf)/omega)
  let c_default = real(imag(y_default)/omega)
  let var_low_rf_pf = 1e12*cells_low*c_rf
  let var_high_rf_pf = 1e12*cells_high*c_rf
  let var_low_default_pf = 1e12*cells_low*c_default
  let var_high_default_pf = 1e12*cells_high*c_default
  let var_rf_q = real(imag(y_rf)/real(y_rf))
  let var_default_q = real(imag(y_default)/real(y_default))
  let branch_low_pf = real(-1e12/(omega*imag(z_low)))
  let branch_low_q = real(-imag(z_low)/real(z_low))
  let branch_high_pf = real(-1e12/(omega*imag(z_high)))
  let branch_high_q = real(-imag(z_high)/real(z_high))
  let gate_loss_low = real(mag(v(xlow.gate) - v(vtune))^2/($rgl*mag(i_low)^2))/coil_low_ohm
  let gate_loss_high = real(mag(v(xhigh.gate) - v(vtune))^2/($rgh*mag(i_high)^2))/coil_high_ohm
  echo var_low_rf_pf_vt$point = $&var_low_rf_pf
  echo var_high_rf_pf_vt$point = $&var_high_rf_pf
  echo var_rf_q_vt$point = $&var_rf_q
  echo var_low_default_pf_vt$point = $&var_low_default_pf
  echo var_high_default_pf_vt$point = $&var_high_default_pf
  echo var_default_q_vt$point = $&var_default_q
  echo branch_low_pf_vt$point = $&branch_low_pf
  echo branch_low_q_vt$point = $&branch_low_q
  echo branch_high_pf_vt$point = $&branch_high_pf
  echo branch_high_q_vt$point = $&branch_high_q
  echo gate_loss_low_share_vt$point = $&gate_loss_low
  echo gate_loss_high_share_vt$point = $&gate_loss_high
end

* tuning port, driven at the pin
alter @vcoil_low[acmag] = 0
alter @vcoil_high[acmag] = 0
alter @vvt[acmag] = 1
foreach point 10 110
  alterparam vtpoint = $point
  reset
  alter @vcoil_low[acmag] = 0
  alter @vcoil_high[acmag] = 0
  alter @vvt[acmag] = 1
  op
  ac dec 40 1e5 1e10
  let h_low = mag(v(xlow.gate)/v(vtune))
  let h_high = mag(v(xhigh.gate)/v(vtune))
  meas ac f_low when h_low=0.7071 fall=1
  meas ac f_high when h_high=0.7071 fall=1
  let tau_low_ns = 1e9/(2*pi*f_low)
  let tau_high_ns = 1e9/(2*pi*f_high)
  echo port_tau_low_ns_vt$point = $&tau_low_ns
  echo port_tau_high_ns_vt$point = $&tau_high_ns
  ac lin 1 1e6 1e6
  let port_pf = real(1e12*imag(-i(vvt)/v(vtune))/(2*pi*1e6)) - 10
  echo port_pf_vt$point = $&port_pf
end

* driven at vtune 0.1 V: fundamental current over fundamental voltage across the varactor,
* a small drive first and then about the swing that the cores hold at the trim.
* the current is the branch current, of which the gate resistor takes about 1 %.
alterparam vtpoint = 10
foreach side low high
  foreach drive 0.01 0.5
    alterparam adrive = $drive
    reset
    tran 2p 12.5n 5n 2p
    let t0 = 12.5n - 10/2.8e9
    let vvar = v(x{$side}.gate) - v(x{$side}.sd)
    let icore = -i(vcoil_{$side})
    let vc = vvar*cos(omega*time)
    let vs = vvar*sin(omega*time)
    let ic = icore*cos(omega*time)
    let is = icore*sin(omega*time)
    meas tran vc1 integ vc from=$&t0 to=12.5n
    meas tran vs1 integ vs from=$&t0 to=12.5n
    meas tran ic1 integ ic from=$&t0 to=12.5n
    meas tran is1 integ is from=$&t0 to=12.5n
    meas tran var_max max vvar from=$&t0 to=12.5n
    meas tran var_min min vvar from=$&t0 to=12.5n
    let driven_pf = 1e12*sqrt(ic1^2 + is1^2)/(omega*sqrt(vc1^2 + vs1^2))
    let swing_vpp = var_max - var_min
    if $drive < 0.1
      set small = "$&driven_pf"
      echo driven_small_{$side}_pf = $&driven_pf
    else
      let driven_ratio = driven_pf/$small
      echo driven_held_{$side}_pf = $&driven_pf
      echo driven_held_{$side}_swing_vpp = $&swing_vpp
      echo driven_{$side}_over_small = $&driven_ratio
    end
  end
end
.endc
.end
