.subckt bias_dac iref code4 code3 code2 code1 code0 idac gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u), and for ng=1
* as = ad = w*0.34u, ps = pd = 2*(w + 0.34u)

* reference diode
* ref_bias mirrors iref with the same unit, so these four devices must not be resized or merged.
xreference1 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference2 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference3 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference4 iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 0, 1 unit
* Each unit is a reference unit under a 32/1 shield on the same gate, a self-cascode that
* holds idac within 0.5% over the supply range. The switch sits between the units and their
* shields, so a code step moves iref by about 20 mV, where a switch above the shields let the
* idle drains fall to ground and moved it by 0.2 V.
xunit0_0 unit0 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield0_0 idac iref shield0 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* 1 um of switch per unit, 4 to 7 mV at 5 uA
* Fingers of up to 4 um, because the extracted netlist holds a device for each finger.
xswitch0 shield0 code0 unit0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
xunit1_0 unit1 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit1_1 unit1 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield1_0 idac iref shield1 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield1_1 idac iref shield1 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xswitch1 shield1 code1 unit1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 2, 4 units
xunit2_0 unit2 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2_1 unit2 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2_2 unit2 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2_3 unit2 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield2_0 idac iref shield2 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield2_1 idac iref shield2 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield2_2 idac iref shield2 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield2_3 idac iref shield2 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xswitch2 shield2 code2 unit2 gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 3, 8 units
xunit3_0 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_1 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_2 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_3 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_4 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_5 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_6 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit3_7 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield3_0 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_1 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_2 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_3 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_4 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_5 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_6 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield3_7 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xswitch3 shield3 code3 unit3 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bit 4, 16 units
xunit4_0 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_1 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_2 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_3 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_4 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_5 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_6 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_7 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_8 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_9 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_10 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_11 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_12 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_13 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_14 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_15 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield4_0 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_1 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_2 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_3 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_4 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_5 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_6 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_7 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_8 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_9 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_10 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_11 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_12 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_13 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_14 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xshield4_15 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xswitch4 shield4 code4 unit4 gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends bias_dac
