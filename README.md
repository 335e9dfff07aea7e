# samtrimvco

samtrimvco is a hard macro for IHP SG13G2: a switched dual-core common-base Clapp VCO on npn13G2
that covers 2.6 to 3.0 GHz in two sub-bands, for the clock synthesizer of an optical-link
transceiver. One core runs at a time. Its bias comes from a 5-bit NMOS current DAC through an npn
replica, and the DAC code is trimmed in production by a successive-approximation search on an
amplitude detector and a StrongARM comparator. The supply is 1.08 to 1.32 V and the temperature
range is -40 to 105 C. The design is described in `doc/architecture.rst`, its review in
`doc/design_review.rst`, the failures met on the way in `doc/design_failures.rst`, and the runs
at the crossings of the specification's ranges in `doc/crossings.rst`.

```
 iref --> bias_dac --> replica --> band_switch --+--> base of vco_core_low  --+ collectors
 code[4:0] --+                     sel, en ------+--> base of vco_core_high --+
 vtune ----------------------------------------> varactor gates            v
 iref --> ref_bias --> vfix, vdet, isink                               ef_buffer --> out --> divider load
                                                                             |
 clk --> strongarm <-- amp_detector (peak and idle replica) <----------------+
            |
            +--> cmp --> trim logic (SystemVerilog) --> code[4:0], done, pass
```

## Status

This is the third cut. The whole-macro bench trims both cores at every corner, and the start-up,
the amplitude and the mismatch samples now hold at tt, but five rows of the specification are
missed: the peak Vce at 1.32 V at tt and fast_hot, and the band's bottom, the overlap, the
start-up and the pushing at fast_hot. Most of them come from one trade-off in the core's emitter
return and from a search that cannot hold the low core under code 17, which the design failures
describe. All four cells that are to be drawn are drawn (DRC clean, LVS matched, simulated from
extraction in their own configurations), but the macro still simulates their schematics. Every
row that is not met, and every part not yet built, is in `signoff/pending`, which CI prints.

## Results

The figures below are from the schematic, from the clean-clone CI run (`.ci/run` on commit
17f3d04 with an empty HOME on 8 cores, macro step ceiling of 9 ps), whose row values equal
those of the earlier `signoff sim` runs of the macro and pushing benches on the same benches.
That CI run took 2084 s of wall time against the aim of 30 minutes, 1887 s of it in the models
configuration.
The macro runs at 1.2, 1.08 and 1.32 V at tt, slow_cold and fast_hot, and pushing at the codes
that the macro holds there.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function (cores trimmed) | at least 2 | 2 | 2 | 2 |
| band_bottom, MHz | at most 2600 | 2497.1 | 2417.6 | 2644.1 |
| band_top, MHz | at least 3000 | 3232.7 | 3179.6 | 3290.9 |
| overlap, MHz | at least 40 (stretch 80) | 135.9 | 173.9 | 6.9 |
| startup, ns | at most 50 | 48.8 | 28.5 | 63.8 |
| amplitude, mVpp | at least 400 | 526.9 | 470.5 | 549.7 |
| vce_peak at 1.32 V, V | at most 1.5 | 1.532 | 1.433 | 1.604 |
| supply_pushing, MHz/V | at most 40 | 8.0 | 29.5 | 67.6 |
| current, mA | at most 11 (tt) | 10.58 | 10.60 | 11.75 |
| phase_noise, dBc/Hz (stretch, Leeson estimate at code 31) | at most -110 | -114.0 | -89.1 | -116.2 |

amplitude_mismatch reads 487.7 to 533.3 mVpp over its ten samples at tt, so every sample holds.
The codes held over the samples are 17 on the low core and 17 to 20 on the high core. At
fast_hot the high core's start-up at vtune 0.1 V (63.8 ns) had not finished when its amplitude
was read, 65 ns after enable, so its 549.7 mVpp lies under the 666.7 mVpp that the search's own
trial read at that code.

| Macro figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held codes, low and high core | 17, 19 | 25, 28 | 17, 15 |
| low core band, MHz | 2497.1 to 2892.0 | 2417.6 to 2844.2 | 2644.1 to 2910.1 |
| high core band, MHz | 2756.1 to 3232.7 | 2670.2 to 3179.6 | 2903.2 to 3290.9 |
| low core, swing at the held code and one below in the search, mVpp | 593.6, 6.7 | 510.3, 477.0 | 873.0, 0.2 |
| high core, same, mVpp | 527.9, 495.6 | 470.0, 457.0 | 666.7, 184.0 |
| start-up at vtune 0.1 V, low and high core, ns | 47.1, 48.8 | 28.5, 27.7 | 37.6, 63.8 |
| start-up at vtune 1.1 V, low and high core, ns | 29.2, 33.8 | 20.6, 24.9 | 23.2, 33.4 |
| CPU time of one run, s | 824 | 955 | 740 |

The bracket shows where the search lands: at slow_cold the swing rises by 13 to 33 mVpp a code
through the threshold, while at tt and fast_hot the low core's trial at code 16 is read before
its start from off is complete, so the search keeps the MSB and holds 17 with 594 and 873 mVpp.

Block figures, each from its own bench at the corner named (`signoff sim`, schematic):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| core current at code 17 and 31, mA | 3.23, 5.55 | 2.94, 5.00 | | dac |
| core current change at code 17 over 1.08 to 1.32 V, % | 1.80 | 2.70 | | dac |
| replica PMOS headroom at code 31, V | 0.287 | 0.104 | | dac |
| base charge from en to 90%, ns | 6.7 | 7.9 | | dac |
| core current settling after code 15 to 16, to 1%, ns | 72.1 | 77.3 | | dac |
| low core from off at vtune 0.1 V, settled swing at codes 14 to 18, mVpp | 414, 493, 549, 591, 628 | | | onset |
| vfix, V | 0.200 | 0.216 | 0.183 | ref_bias |
| follower gain at 480 mVpp | 0.803 | 0.645 | 0.826 | ef_buffer |
| detector trip at out through the follower, mVpp | 499.0 | 460.1 | 490.8 | detector |
| detector trip with the low core driving at fixed codes, mVpp | 436.3 | 461.7 | 395.1 | detector |

| Drawn cell | Area, um2 | Extracted row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| band_switch | 1184.5 | steering on-resistance, ohm (at most 100) | 47.5 | 69.3 | 35.1 |
| bias_dac | 5571.3 | smallest code step, uA (at least 2.5) | 4.57 | 4.33 | 4.79 |
| vco_core_low | 66442.8 | frequency at vtune 1.1 V, MHz (at most 2600) | | | 2586.9 worst |
| vco_core_high | 64810.3 | frequency at vtune 0.1 V, MHz (at least 3000) | | 3022.3 worst | |

The drawn cells' figures come from `signoff run` on their own configurations, which ended
SIGNOFF PASS on extracted capacitance at the three corners. The cores' rows run the core alone
with an ideal coil and a fixed bias of about 0.1 mA an emitter (the core_edge bench). Their
pictures are `doc/layout_*.png`. The bias_dac configuration also plants two faults from
`tests/faults/` in a copy of the project: one unit of the DAC array drawn in the wrong bit, which
LVS catches, and two code ports swapped in the subcircuit, which the smallest-step row catches.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice,
Icarus Verilog, KLayout, Python 3 with numpy and the IHP SG13G2 kit under `PDK_ROOT`. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## Commands

Run the main job, the nominal whole-macro bench at the typical corner, without the mismatch
samples or the 1.32 V run:

    make macro

Pass the tests (measurement scripts and the logic testbench):

    make test

Block benches run one corner each, for example `make detector CORNER=slow_cold`, and
`make crossings BENCH=dac` runs one bench at every crossing. `make crossings-drawn` runs each drawn
core's own bench on its extracted layout at every crossing. `make layout` draws the four drawn
cells into build/layout and `make layout-images` renews their pictures in doc/. CI is `.ci/run`.
