.subckt ef_buffer col_low col_high en_low en_high out vcc gnd

* low-core follower
* 0.5 pF coupling, small against the 2 pF divider it hangs on
xcl col_low bl cap_cmim w=18.3u l=18.3u
* base bias from en_low, switched at the dc end so no switch sees the collector swing
xrl bl en_low gnd rppd w=0.5u l=10u b=0
* ten emitters at about 70 uA each pull vbe down, which leaves room for the swing at slow_cold
xql vcc bl out gnd npn13G2 Nx=10

* high-core follower
xch col_high bh cap_cmim w=18.3u l=18.3u
xrh bh en_high gnd rppd w=0.5u l=10u b=0
xqh vcc bh out gnd npn13G2 Nx=10

* shared pull-down
* 600 ohm sets about 0.7 mA at tt and lets out swing to ground
xrpd out gnd gnd rppd w=2u l=4.5u b=0

* wire estimate
cw_bl bl gnd 3f
cw_bh bh gnd 3f
cw_out out gnd 10f
.ends ef_buffer
