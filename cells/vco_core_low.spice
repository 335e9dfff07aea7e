.subckt vco_core_low col coil emit base vtune vfix gnd

* core device
* ten emitters keep the trimmed 2.5 mA near 0.25 mA an emitter, well under ikf
xq col base e gnd npn13G2 Nx=10

* feedback divider, c1/(c1+c2) = 0.4
* a low tap keeps the emitter swing under the emitter-return drop, so the code sets the current
xc1 col e cap_cmim w=51.6u l=51.6u
xc2 e gnd cap_cmim w=63.2u l=63.2u

* dc return of the emitter, in series with the off-chip choke
* about 93 ohm plus the 21 ohm choke keeps i*r above the emitter swing at the trim point
xre e emit gnd rppd w=2u l=0.45u b=0

* tuning branch: coil, blocking cap, varactor, blocking cap, base
* 36 pF keeps the coil-side block out of the tuning ratio
xcb1 coil well cap_cmim w=154.9u l=154.9u
* inversion-mode pmos with well, source and drain tied, gate toward the base
* 840 um of gate sets cmax near 5 pF against the 2.4 pF divider
xvar well gate well well sg13_lv_pmos w=840u l=0.5u ng=70 as=163p ad=160p ps=891u pd=867u
* 18 pF base-side block, sized with the 6 pF bypass for the start-up charge
xcb2 gate base cap_cmim w=110u l=110u

* varactor bias
* well sits at vfix through 10 kohm, the coil side has no dc step
xrw well vfix gnd rppd w=0.5u l=20u b=0
* gate follows vtune through 780 ohm, which clears the base step in about 12 ns
xrg gate vtune gnd rppd w=1u l=3u b=0

* base bypass
* 6 pF, charged from the replica at each enable
xcb base gnd cap_cmim w=64u l=64u

* nwell to substrate of the varactor, estimate
cwell well gnd 80f
* wire estimate
cw_col col gnd 10f
cw_e e gnd 5f
cw_base base gnd 5f
.ends vco_core_low
