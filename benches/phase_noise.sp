samtrimvco phase noise at 1 MHz, leeson estimate for each core at its held code and vtune 0.6 V

.include ../cells/samtrimvco.spice

* ngspice refuses .noise under klu, so the sparse solver is set here in case klu becomes the default
.option sparse

.param core_high=0 enable=1
.param code=22 vtune_set=0.6
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

* supply and macro
vvdd vdd 0 {vdd}
xdut iref vtune sel en code4 code3 code2 code1 code0 clk cmp out vdd 0 samtrimvco
xload out 0 cap_cmim w=8.16u l=8.16u

.include iref_source.inc

* comparator clock held low
vclk clk_src 0 0
rclk clk_src clk 50

* vtune through a 500 ohm source with 10 pF at the pin
vvt vtune_src 0 {vtune_set}
rvt vtune_src vtune 500
cvt vtune 0 10p

* enable and core select
* ac and .noise read the dc value, so enable = 1 holds the core on for .noise
* the transient runs at enable = 0 so that the step at 5 ns starts the core
ven en_src 0 dc {enable*vdd} pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 200
vsel sel_src 0 {core_high*vdd}
rsel sel_src sel 200

* code through kit buffers
vhold0 hold0 0 {b0*vdd}
vhold1 hold1 0 {b1*vdd}
vhold2 hold2 0 {b2*vdd}
vhold3 hold3 0 {b3*vdd}
vhold4 hold4 0 {b4*vdd}
xhold0 code0 hold0 vdd 0 sg13g2_buf_2
xhold1 code1 hold1 vdd 0 sg13g2_buf_2
xhold2 code2 hold2 vdd 0 sg13g2_buf_2
xhold3 code3 hold3 vdd 0 sg13g2_buf_2
xhold4 code4 hold4 vdd 0 sg13g2_buf_2

* collector probes
iprobe_low 0 xdut.col_low dc 0 ac {1-core_high}
iprobe_high 0 xdut.col_high dc 0 ac {core_high}

* absolute temperature
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1

* held codes
* The codes that the macro bench's search holds at 27 C and 1.2 V on each corner's process and
* passives (drawn cells extracted) are listed here by the corner's temperature and supply, and
* must be renewed when the cores change. A corner that is
* not listed stops the run, so it prints no estimate.
op
let celsius = v(kelvin) - 273.15
let supply = v(vdd)
set code_low = 0
set code_high = 0
if abs(celsius - 27) < 0.5 & abs(supply - 1.2) < 0.005
  set code_low = 18
  set code_high = 21
end
if abs(celsius + 40) < 0.5 & abs(supply - 1.08) < 0.005
  set code_low = 26
  set code_high = 28
end
if abs(celsius - 105) < 0.5 & abs(supply - 1.32) < 0.005
  set code_low = 18
  set code_high = 16
end
if $code_low = 0
  echo no held code is listed for $&celsius C and $&supply V
  quit
end

set pn_check = 1
foreach side 0 1
  if $side eq 0
    set core = low
    set code = $code_low
  else
    set core = high
    set code = $code_high
  end
  alterparam core_high = $side
  alterparam code = $code

  * swing, frequency and loaded q
  alterparam enable = 0
  reset
  * a reset drops the saves made in this section, so they are made again
  save all
  foreach device 1 2 3 4
    save @q.xdut.x{$core}.xq{$device}.qnpn13g2[ic] @q.xdut.x{$core}.xq{$device}.qnpn13g2[ib] @q.xdut.x{$core}.xq{$device}.qnpn13g2[ie]
  end
  * swing and frequency move for about 150 ns while the varactor gate settles from the base step, so both are read from 185 ns
  tran 8p 200n
  meas tran out_mid avg v(out) from=185n to=200n
  meas tran t_first when v(out)=out_mid rise=2 td=185n
  meas tran t_last when v(out)=out_mid rise=22 td=185n
  let f0 = 20/(t_last - t_first)
  let period = t_last - t_first

  * fundamental of each voltage and current over the 20 periods, as phasor a - jb
  let rtank = @r.xdut.rtank_{$core}[resistance]
  let rcol = @r.xdut.rcol_{$core}[resistance]
  let remit = @r.xdut.remit_{$core}[resistance]
  let col = v(xdut.col_{$core})
  let emitter = v(xdut.x{$core}.e)
  let base = v(xdut.base_{$core})
  let i_tank = (v(xdut.tank_{$core}) - v(xdut.coil_{$core}))/rtank
  let i_choke = (v(xdut.choke_col_{$core}) - v(xdut.col_{$core}))/rcol
  let i_emit = v(xdut.choke_emit_{$core})/remit
  let i_c = @q.xdut.x{$core}.xq1.qnpn13g2[ic] + @q.xdut.x{$core}.xq2.qnpn13g2[ic] + @q.xdut.x{$core}.xq3.qnpn13g2[ic] + @q.xdut.x{$core}.xq4.qnpn13g2[ic]
  let i_b = @q.xdut.x{$core}.xq1.qnpn13g2[ib] + @q.xdut.x{$core}.xq2.qnpn13g2[ib] + @q.xdut.x{$core}.xq3.qnpn13g2[ib] + @q.xdut.x{$core}.xq4.qnpn13g2[ib]
  let i_e = @q.xdut.x{$core}.xq1.qnpn13g2[ie] + @q.xdut.x{$core}.xq2.qnpn13g2[ie] + @q.xdut.x{$core}.xq3.qnpn13g2[ie] + @q.xdut.x{$core}.xq4.qnpn13g2[ie]
  foreach signal col emitter base i_tank i_choke i_emit i_c i_b i_e
    let product = {$signal}*cos(2*pi*f0*time)
    meas tran part integ product from=t_first to=t_last
    let {$signal}_a = 2*part/period
    let product = {$signal}*sin(2*pi*f0*time)
    meas tran part integ product from=t_first to=t_last
    let {$signal}_b = 2*part/period
  end
  let amplitude = sqrt(col_a^2 + col_b^2)

  * loaded q from the energy in the three coils and the power that the core device delivers,
  * both at the fundamental. The energy is taken as twice the mean magnetic energy, as at resonance.
  let energy = (@l.xdut.ltank_{$core}[inductance]*(i_tank_a^2 + i_tank_b^2) + @l.xdut.lcol_{$core}[inductance]*(i_choke_a^2 + i_choke_b^2) + @l.xdut.lemit_{$core}[inductance]*(i_emit_a^2 + i_emit_b^2))/2
  let delivered = -(col_a*i_c_a + col_b*i_c_b + emitter_a*i_e_a + emitter_b*i_e_b + base_a*i_b_a + base_b*i_b_b)/2
  let coil_loss = (rtank*(i_tank_a^2 + i_tank_b^2) + rcol*(i_choke_a^2 + i_choke_b^2) + remit*(i_emit_a^2 + i_emit_b^2))/2
  let q_loaded = 2*pi*f0*energy/delivered
  * the coils alone give their own q at f0 by this reckoning, which is the ceiling
  let q_coils = 2*pi*f0*energy/coil_loss
  let temperature = v(kelvin)[0]
  set f0 = $&f0
  set amplitude = $&amplitude
  set temperature = $&temperature
  set q_loaded = $&q_loaded
  set q_coils = $&q_coils
  set delivered = $&delivered

  * noise factor
  alterparam enable = 1
  reset
  * f is the total noise at the collector over the part from the resistors of the core and its coils
  * the varactor counts as excess noise, since the kit's quasi-static model gives its channel noise without the matching loss
  noise v(xdut.col_$core) iprobe_$core lin 1 $f0 $f0 1
  let resistors = onoise_r.xdut.rtank_$core^2 + onoise_r.xdut.rcol_$core^2 + onoise_r.xdut.remit_$core^2
  let resistors = resistors + onoise_n.xdut.x{$core}.xre.nr1^2 + onoise_n.xdut.x{$core}.xrfix.nr1^2 + onoise_n.xdut.x{$core}.xrg.nr1^2
  let resistors = resistors + onoise_n.xdut.x{$core}.xlevel.nr1^2
  * the capacitors' 55 mohm leads are left out of the sum, because the drawn cores split some of
  * them into units under other names, and next to the coils' 9 ohm they move f by under 1%
  let noise_factor = onoise_spectrum^2/resistors
  set noise_factor = $&noise_factor

  * leeson, with the power that the device delivers as the signal power
  let pn = 10*log10(2*$noise_factor*boltz*$temperature/$delivered*(1 + ($f0/(2*$q_loaded*1e6))^2))
  let f0_mhz = $f0/1e6
  let amplitude_mv = 1000*$amplitude
  let delivered_uw = 1e6*$delivered
  echo code_{$core} = $code
  echo f0_{$core}_mhz = $&f0_mhz
  echo col_amplitude_{$core}_mv = $&amplitude_mv
  echo delivered_{$core}_uw = $&delivered_uw
  echo q_loaded_{$core} = $q_loaded
  echo q_coils_{$core} = $q_coils
  echo noise_factor_{$core} = $noise_factor
  echo pn_leeson_{$core}_dbc_hz = $&pn
  set pn_$core = $&pn

  * a tank with coils of q 10 and a lossy varactor loads to between 2 and the coils' own q
  let physical = 1
  if $q_loaded < 2
    let physical = 0
  end
  if $q_loaded > $q_coils
    let physical = 0
  end
  echo q_physical_{$core} = $&physical
  if physical = 0
    set pn_check = 0
  end
end

* worse core
if $pn_low > $pn_high
  set pn_worst = $pn_low
else
  set pn_worst = $pn_high
end
echo phase noise is a leeson estimate from the loaded q and the .noise factor, at the code held at this corner
* an unphysical loaded q prints a figure of 0 dBc/Hz, which fails the row
if $pn_check = 0
  echo a loaded q lies outside 2 to the coils' own q, so the estimate does not stand
  set pn_worst = 0
end
echo pn_1mhz_dbc_hz = $pn_worst
rusage everything
.endc
.end
