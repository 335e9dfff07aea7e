.subckt bias_dac iref code4 code3 code2 code1 code0 en idac gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* reference diode
* ref_bias mirrors iref with the same unit, so these four devices must not be resized or merged.
xreference1 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference2 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference3 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference4 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable switch
* one 2 um finger per 20 uA of full scale, about 60 mV at 620 uA
xenable idac en common gnd sg13_lv_nmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u

* bit 0, 20 uA
* 2 um of switch per 20 uA, so every bit drops the same 40 mV at full scale
xswitch0 common code0 drain0 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one 2 um finger per 5 uA unit, one device a bit so its mismatch draw scales with its area
xunit0 drain0 iref gnd gnd sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* bit 1, 40 uA
xswitch1 common code1 drain1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xunit1 drain1 iref gnd gnd sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* bit 2, 80 uA
xswitch2 common code2 drain2 gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xunit2 drain2 iref gnd gnd sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* bit 3, 160 uA
xswitch3 common code3 drain3 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xunit3 drain3 iref gnd gnd sg13_lv_nmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u

* bit 4, 320 uA
xswitch4 common code4 drain4 gnd sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xunit4 drain4 iref gnd gnd sg13_lv_nmos w=128u l=2u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u

* wire estimate
cw_code4 code4 gnd 6f
cw_code3 code3 gnd 6f
cw_code2 code2 gnd 6f
cw_code1 code1 gnd 6f
cw_code0 code0 gnd 6f
cw_en en gnd 8f
cw_idac idac gnd 5f
.ends
