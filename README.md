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

This is the second cut, on the changed plan: an inversion-mode NMOS varactor in the kit's RF
variant, 40-emitter cores, a bias path that stays on while both cores are off, a ground-referenced
vfix, a detector offset that tracks VT, and a follower with a current sink. band_switch and
bias_dac are drawn (DRC clean, LVS matched, simulated from extraction in their own
configurations); the cores are not drawn yet. Every row that is not met, and every part not yet
built, is in `signoff/pending`, which CI prints.

## Results

Every figure here is from the schematic. No macro row is measured on the cells as built: a run
of the whole-macro bench did not finish in 60 minutes of wall time (about 50 CPU-minutes) at any
of tt, slow_cold, fast_hot or their 1.32 V cases (`signoff sim` of the macro at those corners,
started together on a loaded machine), against the plan's 6 CPU-minutes. The bench's limit is now
20 minutes, so in CI those rows fail as not measured and stand in `signoff/pending`. The wall time
of a clean-clone `.ci/run` on this revision has not been measured.

| Row or figure | Limit | tt | Run |
|---|---|---|---|
| supply pushing at vtune 0.6 V, code 31, MHz/V (low, high core) | at most 40 | 15.5, 12.1 | `signoff sim` pushing at tt |
| null run of the pushing bench, MHz/V | under 2 | 2.29 | same run |
| frequency at vtune 0.6 V, code 31, MHz (low, high core) | | 2643, 2967 | same run |
| swing at out at vtune 0.6 V, code 31, mVpp (low, high core) | | 621, 499 | same run |
| CPU time of the pushing bench, s | | 1436 | same run |

At slow_cold the low core gives only 368 mVpp at code 31 and vtune 0.6 V, and its two held runs
read -44.7 MHz/V. At fast_hot the low core's two runs read about -17 MHz/V with 887 mVpp. Both
come from a pushing run at those corners that was stopped after the low core's runs.

Block figures, each from its own bench at the corner named (`signoff sim`):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| vfix, V | 0.200 | 0.216 | 0.183 | ref_bias, loaded by both cores |
| vfix slope over 1.08 to 1.32 V, V/V | 0.008 | 0.012 | 0.008 | ref_bias |
| follower gain at 480 mVpp | 0.830 | 0.705 | 0.834 | ef_buffer |
| follower out DC level, V | 0.382 | 0.185 | 0.594 | ef_buffer |
| follower current, mA | 1.31 | 1.15 | 1.40 | ef_buffer |
| peak across any sg13_lv device in band_switch and ef_buffer, V | 1.33 | 1.22 | 1.45 | ef_buffer |
| detector trip at out through the follower, mVpp | 496 | 455 | 499 | detector |
| ref_bias, detector and comparator current, uA | 288 | 274 | 288 | detector |
| steering pair on-resistance, ohm, extracted | 47.5 | 69.3 | 35.1 | steering (band_switch configuration) |
| smallest DAC code step, uA, extracted | 4.57 | 4.33 | 4.79 | dac_steps (bias_dac configuration) |

The detector and follower figures were taken with the first-cut cores. The DAC and replica
figures below come from the dac bench with a stand-in of the 40-emitter core (four npn13G2 with
ten emitters on a 12 ohm return and 4 pF of base capacitance), before the cores as built were
merged.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| core current at code 15 and 31, mA | 4.08, 8.38 | 4.05, 8.21 | 4.11, 8.35 |
| core current change at code 15 over 1.08 to 1.32 V, % | 1.30 | 1.61 | 1.19 |
| replica PMOS headroom at code 31, V | 0.287 | 0.102 | 0.491 |
| base charge from en to 90%, ns | 5.2 | 5.9 | 4.7 |

| Drawn cell | Area, um2 | DRC | LVS |
|---|---|---|---|
| band_switch | 1184.5 (41.8 x 28.3 um) | clean | 18 devices, 9 ports matched |
| bias_dac | 5571.3 (98.8 x 56.4 um) | clean | 71 devices, 8 ports matched |

The drawn cells come from `signoff run` on `signoff/band_switch.toml` and
`signoff/bias_dac.toml`, which ended SIGNOFF PASS on their extracted netlists at the three corners.
Their pictures are `doc/layout_band_switch.png` and `doc/layout_bias_dac.png`.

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
`make crossings BENCH=dac` runs one bench at every crossing. `make layout` draws the two drawn
cells into build/layout and `make layout-images` renews their pictures in doc/. CI is `.ci/run`.
