.subckt bias_dac iref code4 code3 code2 code1 code0 idac gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u), and for ng=1
* as = ad = w*0.34u, ps = pd = 2*(w + 0.34u)

* reference diode
* ref_bias mirrors iref with the same unit, so these four must keep its size.
xreference iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4

* bit 0, 1 unit
* Each unit is a reference unit under a 32/1 shield on the same gate, a self-cascode that
* holds idac within 0.5% over the supply range. The switch sits between the units and their
* shields, so a code step moves iref by about 20 mV, where a switch above the shields let the
* idle drains fall to ground and moved it by 0.2 V.
* The units and shields of a bit are one instance with m, whose mismatch the kit scales as
* the sum of that many devices, so each bit still draws its own error.
xunit0 unit0 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshield0 idac iref shield0 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* 1 um of switch per unit, 4 to 7 mV at 5 uA
* Fingers of up to 4 um, because the extracted netlist holds a device for each finger.
xswitch0 shield0 code0 unit0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
xunit1 unit1 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xshield1 idac iref shield1 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u m=2
xswitch1 shield1 code1 unit1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 2, 4 units
xunit2 unit2 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xshield2 idac iref shield2 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u m=4
xswitch2 shield2 code2 unit2 gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 3, 8 units
xunit3 unit3 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xshield3 idac iref shield3 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u m=8
xswitch3 shield3 code3 unit3 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bit 4, 16 units
xunit4 unit4 iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16
xshield4 idac iref shield4 gnd sg13_lv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u m=16
xswitch4 shield4 code4 unit4 gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends bias_dac
