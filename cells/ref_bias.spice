.subckt ref_bias iref vfix vdet isink vcc gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* cascode bias
* four reference units in series give about 1.2 uA that moves little with vcc
xstack1 stack1 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack2 stack2 iref stack1 gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack3 stack3 iref stack2 gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack4 stack_gate iref stack3 gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wide enough to stay in weak inversion at 1.2 uA
xstack_diode stack_gate stack_gate vcc vcc sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* twice the diode, 2.4 uA into the cascode stack
xstack_copy cascode stack_gate vcc vcc sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* half the main cascode at a quarter of its current, so sense sits about 0.1 V below iref
xcascode_diode cascode cascode cascode_low gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reference unit, so the sense drain tracks iref over process and temperature
xcascode_unit cascode_low cascode_low gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense
* two reference units, 10 uA
xsense1 sense iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsense2 sense iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* an l=2u unit alone moves 25 %/V with its drain, so its drain is held here
xcascode vdet cascode sense gnd sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* detector bias
* weak inversion at 16 um length, the amp_detector feed copies this diode
xmirror_diode vdet vdet vcc vcc sg13_lv_pmos w=160u l=16u ng=10 as=35.2p ad=30.4p ps=196.4u pd=163.8u

* varactor sense
* a copy of the sense pair, so the vfix mirror can be sized apart from the detector's
xfix_sense1 fix_sense iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfix_sense2 fix_sense iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfix_cascode fix_gate cascode fix_sense gnd sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* varactor mirror
* twenty to one, 200 uA into the load, so vfix sits on about 1 kohm
xfix_diode fix_gate fix_gate vcc vcc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 um length keeps the output within 0.05 V/V of vcc with 0.8 V to spare at slow_cold
xfix_out vfix fix_gate vcc vcc sg13_lv_pmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* follower sink bias
* 10 uA into the ef_buffer sink diode
xsink_out isink fix_gate vcc vcc sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* varactor bias
* about 0.2 V from 200 uA
xload vfix gnd gnd rppd w=8u l=32u b=0
* 40 pF, 40 ns with the load, against the charge that both varactor networks pass at a
* vtune or supply step
xbypass vfix gnd cap_cmim w=163u l=163u

* wire estimate
cw_fix_gate fix_gate gnd 5f
cw_vfix vfix gnd 20f

.ends ref_bias
