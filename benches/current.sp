samtrimvco supply current of each block at the held code, each core at vtune 0.1 and 1.1 V

.include ../cells/samtrimvco.spice

.param core_high=0 vtune_set=0.1
* codes held at tt (macro bench, drawn cells extracted)
.param code_low=18 code_high=21
.param code={code_low + core_high*(code_high - code_low)}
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

vvt vtune_src 0 {vtune_set}
rvt vtune_src vtune 500
cvt vtune 0 10p

vsel sel_src 0 {core_high*vdd}
rsel sel_src sel 200

* logic outputs through kit buffers, en rising at 5 ns, and the logic's buffer on cmp
ven run_src 0 pwl(0 0 5n 0 5.2n {vdd})
xrun en run_src vdd 0 sg13g2_buf_2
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
xcmp_load cmp_logic cmp vdd 0 sg13g2_buf_1

.save i(vvdd) v(xdut.choke_col_low) v(xdut.col_low) v(xdut.choke_col_high) v(xdut.col_high)

.control
set num_threads=1
option reltol=1e-3

* supply terminals of each block
* pmos with source and bulk on the supply, pmos with the bulk alone, npn collectors
set ref_bias = ( xdut.xref.xstack_diode xdut.xref.xstack_copy xdut.xref.xmirror_diode xdut.xref.xfix_diode xdut.xref.xfix_out xdut.xref.xsink_out )
set switch = ( xdut.xsw.xsel_bar_p xdut.xsw.xlow_off_p1 xdut.xsw.xlow_off_p2 xdut.xsw.xhigh_off_p1 xdut.xsw.xhigh_off_p2 xdut.xsw.xen_low_p xdut.xsw.xen_high_p )
set switch_bulk = ( xdut.xsw.xpass_low xdut.xsw.xpass_high )
set comparator = ( xdut.xcmp.xtail xdut.xcmp.xq_p1 xdut.xcmp.xqb_p1 xdut.xcmp.xout_p )
set comparator_bulk = ( xdut.xcmp.xinp xdut.xcmp.xinn xdut.xcmp.xlatchp_n xdut.xcmp.xlatchp_p xdut.xcmp.xq_p2 xdut.xcmp.xqb_p2 )
set cells = ( xrun.xp0 xrun.xp1 xhold0.xp0 xhold0.xp1 xhold1.xp0 xhold1.xp1 xhold2.xp0 xhold2.xp1 xhold3.xp0 xhold3.xp1 xhold4.xp0 xhold4.xp1 xcmp_load.xp0 xcmp_load.xp1 )
set sources = ( $ref_bias $switch $comparator $cells xdut.xrep.xdiode_top xdut.xrep.xoutput_top xdut.xdet.xfeed )
set bulks = ( $switch_bulk $comparator_bulk xdut.xrep.xdiode xdut.xrep.xoutput )
set collectors = ( xdut.xbuf.xql xdut.xbuf.xqh xdut.xdet.xsig_follow xdut.xdet.xrep_follow )

* series resistance of the collector chokes, 2 pi 2.8 GHz 12 nH / 10
let rchoke = 21.1115

* the base of the selected core settles in about 70 ns and its gate in a few hundred, so the
* currents are read from 400 to 450 ns
foreach side 0 1
  if $side = 0
    set core = low
    set idle = high
  else
    set core = high
    set idle = low
  end
  alterparam core_high = $side
  foreach vtune 0.1 1.1
    alterparam vtune_set = $vtune
    reset
    * a reset drops the saves made in this section, so they are made again
    foreach device $sources
      save @n.{$device}.nsg13_lv_pmos[ise]
    end
    foreach device $sources $bulks
      save @n.{$device}.nsg13_lv_pmos[ibe]
    end
    foreach device $collectors
      save @q.{$device}.qnpn13g2[ic]
    end
    save @n.xdut.xsw.xpass_low.nsg13_lv_pmos[ide] @n.xdut.xsw.xpass_high.nsg13_lv_pmos[ide]
    tran 8p 450n 0 9p

    * delivered by the supply, so pmos terminal currents change sign
    let ref_bias = 0*time
    foreach device $ref_bias
      let ref_bias = ref_bias - @n.{$device}.nsg13_lv_pmos[ise] - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    let band_switch = 0*time
    foreach device $switch
      let band_switch = band_switch - @n.{$device}.nsg13_lv_pmos[ise] - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    foreach device $switch_bulk
      let band_switch = band_switch - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    let comparator = 0*time
    foreach device $comparator
      let comparator = comparator - @n.{$device}.nsg13_lv_pmos[ise] - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    foreach device $comparator_bulk
      let comparator = comparator - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    let cells = 0*time
    foreach device $cells
      let cells = cells - @n.{$device}.nsg13_lv_pmos[ise] - @n.{$device}.nsg13_lv_pmos[ibe]
    end
    let bias_dac = 0*time - @n.xdut.xrep.xdiode_top.nsg13_lv_pmos[ise] - @n.xdut.xrep.xdiode_top.nsg13_lv_pmos[ibe] - @n.xdut.xrep.xdiode.nsg13_lv_pmos[ibe]
    let detector = 0*time + @q.xdut.xdet.xsig_follow.qnpn13g2[ic] + @q.xdut.xdet.xrep_follow.qnpn13g2[ic]
    let detector = detector - @n.xdut.xdet.xfeed.nsg13_lv_pmos[ise] - @n.xdut.xdet.xfeed.nsg13_lv_pmos[ibe]
    let follower = 0*time + @q.xdut.xbuf.xql.qnpn13g2[ic] + @q.xdut.xbuf.xqh.qnpn13g2[ic]

    * each core's base current comes through its pass device from the replica's output pairs
    let running_core = (v(xdut.choke_col_{$core}) - v(xdut.col_{$core}))/rchoke + @n.xdut.xsw.xpass_{$core}.nsg13_lv_pmos[ide]
    let idle_core = (v(xdut.choke_col_{$idle}) - v(xdut.col_{$idle}))/rchoke + @n.xdut.xsw.xpass_{$idle}.nsg13_lv_pmos[ide]
    let replica = 0*time - @n.xdut.xrep.xoutput_top.nsg13_lv_pmos[ise] - @n.xdut.xrep.xoutput_top.nsg13_lv_pmos[ibe] - @n.xdut.xrep.xoutput.nsg13_lv_pmos[ibe]
    let replica = replica - @n.xdut.xsw.xpass_low.nsg13_lv_pmos[ide] - @n.xdut.xsw.xpass_high.nsg13_lv_pmos[ide]
    let supply = -i(vvdd)

    * figure names take no dot, so 0.1 V is written 0p1
    if $vtune = 0.1
      set point = {$core}_0p1
    else
      set point = {$core}_1p1
    end
    set total = 0
    foreach block running_core idle_core follower replica bias_dac ref_bias band_switch detector comparator cells
      meas tran average avg {$block} from=400n to=450n
      let ma = 1000*average
      echo current_{$point}_{$block}_ma = $&ma
      let total = $total + ma
      set total = "$&total"
    end
    meas tran average avg supply from=400n to=450n
    let ma = 1000*average
    let error = 100*($total - ma)/ma
    echo current_{$point}_sum_ma = $total
    echo current_{$point}_supply_ma = $&ma
    echo current_{$point}_sum_error_pct = $&error
    if abs(error) > 1
      echo current_{$point}_sum_check = 0
    else
      echo current_{$point}_sum_check = 1
    end
  end
end
rusage everything
.endc
.end
