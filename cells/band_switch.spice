.subckt band_switch vbias sel en base_low base_high en_low en_high vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* select decode
* minimum size, drives four gates
xsel_bar_p sel_bar sel vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_bar_n sel_bar sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low core off, nand of en and sel_bar
* 2 um pull-down stack turns the steering pmos on in under 1 ns
xlow_off_p1 low_off en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_off_p2 low_off sel_bar vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_off_n1 low_off en low_stack gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlow_off_n2 low_stack sel_bar gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* high core off, nand of en and sel
xhigh_off_p1 high_off en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhigh_off_p2 high_off sel vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhigh_off_n1 high_off en high_stack gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhigh_off_n2 high_stack sel gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* follower enables
* These follow sel alone, so the selected follower and the detector stay biased while the
* search turns its core off at the start of each trial.
* 4 um pull-up holds the follower bias within 20 mV of vcc
xen_low_p en_low sel vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xen_low_n en_low sel gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xen_high_p en_high sel_bar vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xen_high_n en_high sel_bar gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* steering pair
* en acts here alone, so bias_dac and the replica stay biased while both cores are off.
* 128 um feeds the base through about 50 ohm, 0.2 ns against its 4 pF
* 8 um fingers, because the extracted netlist holds a device for each finger and every one
* adds to the macro's simulation time. 4 um fingers gave 1% less resistance, 16 um 17% more.
xpass_low base_low low_off vbias vcc sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
xpass_high base_high high_off vbias vcc sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* base clamps
* 4 um takes an idle 4 pF base under 0.1 V in about 7 ns at slow_cold and holds its core off
xclamp_low base_low low_off gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xclamp_high base_high high_off gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends
