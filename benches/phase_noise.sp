samtrimvco phase noise at 1 MHz, leeson estimate for each core at code 31 and vtune 0.6 V

.include ../cells/samtrimvco.spice

* ngspice refuses .noise under klu, so the sparse solver is set here in case klu becomes the default
.option sparse

.param core_high=0 enable=1
.param code=31 vtune_set=0.6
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
foreach side 0 1
  if $side eq 0
    set core = low
  else
    set core = high
  end
  alterparam core_high = $side

  * swing and frequency
  alterparam enable = 0
  reset
  * swing and frequency move for about 150 ns while the varactor gate settles from the base step, so both are read from 185 ns
  tran 8p 200n
  meas tran out_mid avg v(out) from=185n to=200n
  meas tran t_first when v(out)=out_mid rise=2 td=185n
  meas tran t_last when v(out)=out_mid rise=22 td=185n
  let f0 = 20/(t_last - t_first)
  let col_cos = v(xdut.col_$core)*cos(2*pi*f0*time)
  let col_sin = v(xdut.col_$core)*sin(2*pi*f0*time)
  meas tran cos_part integ col_cos from=t_first to=t_last
  meas tran sin_part integ col_sin from=t_first to=t_last
  let amplitude = 2*sqrt(cos_part^2 + sin_part^2)/(t_last - t_first)
  let temperature = v(kelvin)[0]
  set f0 = $&f0
  set amplitude = $&amplitude
  set temperature = $&temperature

  * noise factor
  alterparam enable = 1
  reset
  * f is the total noise at the collector over the part from the resistors of the core and its coils
  * the varactor counts as excess noise, since the kit's quasi-static model gives its channel noise without the matching loss
  noise v(xdut.col_$core) iprobe_$core lin 1 $f0 $f0 1
  let resistors = onoise_r.xdut.rtank_$core^2 + onoise_r.xdut.rcol_$core^2 + onoise_r.xdut.remit_$core^2
  let resistors = resistors + onoise_n.xdut.x{$core}.xre.nr1^2 + onoise_n.xdut.x{$core}.xrfix.nr1^2 + onoise_n.xdut.x{$core}.xrg.nr1^2
  let resistors = resistors + onoise_n.xdut.x{$core}.xlevel.nr1^2
  let resistors = resistors + onoise_r.xdut.x{$core}.xc1.r1^2 + onoise_r.xdut.x{$core}.xc2.r1^2 + onoise_r.xdut.x{$core}.xcb.r1^2
  let resistors = resistors + onoise_r.xdut.x{$core}.xcb1.r1^2 + onoise_r.xdut.x{$core}.xcb2.r1^2 + onoise_r.xdut.x{$core}.xhold.r1^2
  let noise_factor = onoise_spectrum^2/resistors
  set noise_factor = $&noise_factor

  * loaded q of the tank
  * read with en low, so that the core transistor is off and the small-signal circuit is stable
  alterparam enable = 0
  reset
  let f_start = 0.8*$f0
  let f_stop = 1.2*$f0
  set f_low = $&f_start
  set f_high = $&f_stop
  ac lin 801 $f_low $f_high
  let phase = cph(v(xdut.col_$core))
  let magnitude = abs(v(xdut.col_$core))
  meas ac f_tank when phase=0 fall=1
  let f_below = 0.99*f_tank
  let f_above = 1.01*f_tank
  meas ac phase_below find phase at=f_below
  meas ac phase_above find phase at=f_above
  meas ac r_tank find magnitude at=f_tank
  let q_loaded = f_tank/2*(phase_below - phase_above)/(f_above - f_below)

  * leeson
  let psig = $amplitude^2/(2*r_tank)
  let pn = 10*log10(2*$noise_factor*boltz*$temperature/psig*(1 + ($f0/(2*q_loaded*1e6))^2))
  let f0_mhz = $f0/1e6
  let f_tank_mhz = f_tank/1e6
  let amplitude_mv = 1000*$amplitude
  let psig_uw = 1e6*psig
  echo f0_{$core}_mhz = $&f0_mhz
  echo f_tank_{$core}_mhz = $&f_tank_mhz
  echo q_loaded_{$core} = $&q_loaded
  echo r_tank_{$core}_ohm = $&r_tank
  echo col_amplitude_{$core}_mv = $&amplitude_mv
  echo psig_{$core}_uw = $&psig_uw
  echo noise_factor_{$core} = $noise_factor
  echo pn_leeson_{$core}_dbc_hz = $&pn
  set pn_$core = $&pn
end

* worse core
if $pn_low > $pn_high
  set pn_worst = $pn_low
else
  set pn_worst = $pn_high
end
echo phase noise is a leeson estimate from the idle tank q and the .noise factor at the dc point and the transient swing
echo pn_1mhz_dbc_hz = $pn_worst
.endc
.end
