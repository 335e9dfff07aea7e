.subckt vco_core_high col coil emit base vtune vfix gnd

* junctions for even ng, with wf = w/ng: as = wf*(0.68u + (ng/2-1)*0.38u), ad = ng*wf*0.19u,
* ps = 2*(wf*(ng/2+1) + 0.68u + (ng/2-1)*0.38u), pd = ng*(wf + 0.38u)

* core device
* 40 emitters, 0.07 to 0.08 mA an emitter at the held code while silent
xq1 col base e gnd npn13G2 Nx=10
xq2 col base e gnd npn13G2 Nx=10
xq3 col base e gnd npn13G2 Nx=10
xq4 col base e gnd npn13G2 Nx=10

* feedback divider, c1/(c1+c2) = 0.40, same series capacitance as 0.30
* 0.40 keeps peak vce under 1.4 V at fast_hot and starts the core faster from off than 0.30
xc1 col e cap_cmim w=44.06u l=44.06u
xc2 e gnd cap_cmim w=53.97u l=53.97u

* emitter return
* rppd, 24.0 ohm at tt and 2.6 ohm more with the choke, nearly flat over temperature.
* short and 30 um wide, because it carries up to 9 mA
xre e emit gnd rppd w=30u l=2.5u b=0

* tuning branch
xcb1 coil gate cap_cmim w=81.6u l=81.6u
* 26 rf cells of 4 fingers of 10 um, as drawn, at a q near 17 at the trim point.
* one instance with m, because the kit's rf variant is a non-quasi-static model that
* costs several times a plain device at each time point
xvar sd gate sd gnd sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u m=26
* about 12 ohm in the return of the source and drain, which carry most of the current in inversion.
* it lowers the tank q at the strong end more than at the trim point, which flattens the amplitude
* over vtune and keeps the core current from running away at the strong end
xlevel sd hold gnd rppd w=40u l=1.6u b=0
* the hold takes most of the base step at each enable
xcb2 hold base cap_cmim w=36.5u l=36.5u
xhold hold gnd cap_cmim w=121.1u l=121.1u

* varactor bias
xrfix sd vfix gnd rppd w=0.5u l=40u b=0
* 5 kohm adds under a tenth of the coil's loss at the trim point
xrg gate vtune gnd rppd w=1u l=19.7u b=0

* base bypass
xcb base gnd cap_cmim w=51.6u l=51.6u

.ends vco_core_high
