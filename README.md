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
            +--> cmp --> trim logic (SystemVerilog) --> code[4:0], done, pass, run (the macro's en)
```

## Status

This is the sixth cut. The macro configuration simulates the two cores, band_switch and
bias_dac on their extracted netlists, merged by the build (`layout/merge_devices.py`) into one
instance for each group of parallel devices, with the varactor one instance a drawn RF cell. A
part is searched once, in production, at 27 C and 1.2 V, and runs on the codes that it holds over
the whole supply and temperature range. The macro bench does the same: it searches at 27 C and
1.2 V on each corner's process and passives and then runs the held codes at the corner's own
temperature and supply, and at the other three crossings of -40 and 105 C with 1.08 and 1.32 V
(the held rows). So that a held code keeps its swing and start-up over temperature, the core's
emitter return is 24.0 ohm of rppd, nearly flat, and the replica's return is rsil, which makes
the core's current rise with temperature. The replica's mirror is 1 to 7, the tank coils are 5.37
and 4.46 nH, and the trim logic reports pass low when the search leaves no code of margin. Every
row of the specification that the macro and pushing benches judge, and the held rows, are met on
the extracted cells at tt, slow_cold and fast_hot and over the ten mismatch samples at tt. The
model, the agreement bench, the logic's bench, reset test and flow, the planted faults of the
model and logic and the datasheet are not built yet. Every row that is not met, every part not
yet built and the open items of the reviews and crossings are in `signoff/pending`, which CI
prints.

## Results

The figures are from the clean-clone CI run (`.ci/run` on commit 877bed5, empty HOME, 8 cores),
with the four drawn cells extracted and merged. The macro bench searches at 27 C and 1.2 V on the
corner's process and passives and runs the held codes at the corner's temperature and supply,
and at 1.32 V at tt and slow_cold for the peak vce. The schematic no longer sets the design,
because the cores are sized on their extracted netlists, and it was not run on this cut.

| Row (CI run on 877bed5) | Limit | tt, extracted | slow_cold, extracted | fast_hot, extracted |
|---|---|---|---|---|
| function (cores trimmed) | at least 2 | 2 | 2 | 2 |
| band_bottom, MHz | at most 2600 | 2432.7 | 2344.1 | 2576.6 |
| band_top, MHz | at least 3000 | 3091.7 | 3038.6 | 3129.6 |
| overlap, MHz | at least 40 (stretch 80) | 150.0 | 185.1 | 60.3 |
| startup, ns | at most 50 | 36.4 | 26.0 | 36.4 |
| amplitude, mVpp | at least 400 | 540.6 | 404.8 | 698.3 |
| vce_peak at 1.32 V, V | at most 1.5 | 1.336 | 1.297 | 1.408 |
| supply_pushing, MHz/V | at most 40 | 10.9 | 18.5 | 31.3 |
| current, mA | at most 11 (tt) | 9.17 | 8.36 | 13.24 |
| phase_noise, dBc/Hz (stretch, Leeson estimate at the held codes) | at most -110 | -115.1 | -113.9 | -117.8 |
| held_amplitude, mVpp (own row) | at least 400 | 436.2 | 488.0 | 561.7 |
| held_startup, ns (own row) | at most 50 | 41.6 | 31.4 | 37.4 |
| held_vce_peak, V (own row) | at most 1.5 | 1.300 | 1.259 | 1.373 |

The held rows come from the same runs: each core is held at its code and started from off at
vtune 0.1 V at the three crossings of -40 and 105 C with 1.08 and 1.32 V that the corner leaves
out, with the corner's process and passives. The smallest held swing is the high core at tt at
-40 C and 1.08 V, and the slowest held start-up the low core at tt at 105 C and 1.08 V. A code
searched at 27 C with the fourth cut's rsil emitter return gave about 290 mVpp and 90% after
about 100 ns at 105 C on tt (see the design failures), which these rows now catch.

The overlap's stretch is missed at fast_hot, where the core on ff with bcs passives swings 700 to
860 mVpp and both cores' tuning ranges compress (see `signoff/pending`). amplitude_mismatch reads
508.6 to 568.9 mVpp over its ten samples at tt, so every sample holds (worst sample 6). The codes
held over the samples are 18 and 19 on the low core and 20 to 22 on the high core, the overlap
reads 145.2 to 153.8 MHz, and the macro's current reads 8.73 to 9.50 mA (the current row is
judged on the nominal run alone). The pushing bench's null run reads 0.0008, 0.0018 and
1.75 MHz/V at tt, slow_cold and fast_hot. The phase-noise estimate is taken on the running core
at the held codes and vtune 0.6 V, from a loaded Q of 3.93 and 4.03 at tt, 4.26 and 4.37 at
slow_cold and 3.86 and 3.90 at fast_hot (low and high core).

| Macro figure (CI run on 877bed5) | tt, extracted | slow_cold, extracted | fast_hot, extracted |
|---|---|---|---|
| held codes, low and high core | 18, 21 | 26, 28 | 18, 16 |
| low core band, MHz | 2432.7 to 2806.0 | 2344.1 to 2750.7 | 2576.6 to 2829.3 |
| high core band, MHz | 2656.0 to 3091.7 | 2565.6 to 3038.6 | 2769.0 to 3129.6 |
| low core, swing at the held code and one below in the search, mVpp | 556.7, 526.0 | 571.8, 556.5 | 782.3, 781.1 |
| high core, same, mVpp | 536.7, 517.4 | 516.3, 500.1 | 637.5, 589.1 |
| CPU time of one run, s | 1307 | 1241 | 1305 |

The search's swings are read at 27 C and 1.2 V on the corner's process and passives, so at
slow_cold they belong to an ss part with wcs passives at the trim condition. On ff with bcs
passives the core's onset is abrupt: the code below the held one reaches nearly the same swing,
and the plan's window of 430 to 650 mVpp at the held code is left there (see
`signoff/pending`).

The high core's search trial at code 27 at slow_cold reads 500.1 to 500.5 mVpp under every
numerical setting tried, on the threshold, so that corner holds 28 or 29 depending on the search
deck's tolerance and step ceiling. It holds 28 here, where the amplitude row reads 404.8 mVpp,
against 414.7 at 29 (clean-clone CI run on 581f7b5).

A nominal macro run took 1241 to 1307 CPU-seconds with its held crossings, a 1.32 V run 643 to
650 s and a mismatch sample 638 to 768 s, and the pushing bench 532 to 565 s a corner. The CI
run took 2152 s of wall time, 2034 s of it in the macro configuration, and the machine's
counters gave 15744 CPU-seconds for the whole run, over the budget of 3 CPU-hours (see
`signoff/pending`). The machine ran slower than for the run on 581f7b5: the pushing bench, whose
work did not change, took 1655 CPU-seconds against 1028. The macro's search at tt took 157751
time points against 241906, and its hold run, crossings aside, 72534 against 109485.
The clean-clone CI run on 5b3d242, which changed documents alone and gave the same macro figures,
took 1510 s of wall time and 10695 CPU-seconds (2.97 CPU-hours), a nominal macro run 733 to 810
CPU-seconds and the pushing bench 1316 in all, so the budget was held there by under 1%.

Block figures, each from its own bench at the corner named (`signoff sim`, schematic). The dac
rows are from the fourth cut and the ref_bias, ef_buffer and detector rows from the third, and
none was run again on this cut except the dac bench at slow_cold, which gives 0.103 V of replica
headroom at code 31 with the mirror of 1 to 7 and the rsil replica return, and 2.49% of core
current change at code 17 over the supply range.

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| core current at code 17 and 31, mA | 2.88, 4.88 | 2.94, 5.00 | | dac |
| core current change at code 17 over 1.08 to 1.32 V, % | 1.72 | 2.70 | | dac |
| replica PMOS headroom at code 31, V | 0.287 | 0.104 | | dac |
| base charge from en to 90%, ns | 6.7 | 7.8 | | dac |
| core current settling after code 15 to 16, to 1%, ns | 72.1 | 77.4 | | dac |
| vfix, V | 0.200 | 0.216 | 0.183 | ref_bias |
| follower gain at 480 mVpp | 0.803 | 0.645 | 0.826 | ef_buffer |
| detector trip at out through the follower, mVpp | 499.0 | 460.1 | 490.8 | detector |

Supply current of each block from the current bench on the fourth cut's schematic at tt (21.4 ohm
rsil return, coils of 5.35 and 4.05 nH), with each core at the code it held then (22 and 25),
averaged from 400 to 450 ns after its enable. The bench was not run on this cut's extracted cells
(see `signoff/pending`); the whole macro reads 9.12 mA there at tt. The sum of the blocks
agrees with the supply source within 0.42 to 0.62%.

| Block, mA | low core, vtune 0.1 V | low core, vtune 1.1 V | high core, vtune 0.1 V | high core, vtune 1.1 V |
|---|---|---|---|---|
| running core, collector and base | 6.087 | 8.582 | 6.365 | 8.142 |
| idle core | 0.000 | 0.000 | 0.000 | 0.000 |
| follower and its sink | 1.223 | 1.301 | 1.218 | 1.270 |
| replica, less the base current | 0.551 | 0.544 | 0.635 | 0.640 |
| bias_dac, through the replica's diode | 0.101 | 0.101 | 0.114 | 0.114 |
| ref_bias | 0.233 | 0.233 | 0.233 | 0.233 |
| band_switch, with the follower's base current | 0.040 | 0.068 | 0.037 | 0.057 |
| detector | 0.012 | 0.014 | 0.011 | 0.013 |
| comparator | 0.000 | 0.000 | 0.000 | 0.000 |
| kit buffers for the logic's outputs | 0.000 | 0.000 | 0.000 | 0.000 |
| sum of the blocks | 8.246 | 10.841 | 8.614 | 10.466 |
| supply source | 8.207 | 10.775 | 8.578 | 10.411 |

| Drawn cell | Area, um2 | Extracted row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| band_switch | 1184.5 | steering on-resistance, ohm (at most 100) | 47.5 | 69.3 | 35.0 |
| bias_dac | 5571.3 | smallest code step, uA (at least 2.5) | 4.57 | 4.33 | 4.79 |
| vco_core_low | 66442.8 | frequency at vtune 1.1 V, MHz (at most 2600) | 2432.9 | 2342.9 | 2575.8 |
| vco_core_high | 64810.3 | frequency at vtune 0.1 V, MHz (at least 3000) | 3090.3 | 3037.2 | 3096.5 |

The drawn cells' figures come from the clean-clone CI run, where each cell's own configuration
ended SIGNOFF PASS on its merged extracted netlist at the three corners. The cores' bench,
core_edge, runs each core with ideal coils in the macro's own bias and output path (ref_bias,
bias_dac, replica, band_switch, ef_buffer and the detector) at the code held at tt, 18 for the
low core and 21 for the high core. There the low core ran at 6.44, 3.80 and 9.87 mA with 659,
399 and 863 mVpp at out (tt, slow_cold, fast_hot), and the high core at 5.71, 3.60 and 10.46 mA
with 539, 297 and 845 mVpp. The cells' pictures are `doc/layout_*.png`. The bias_dac
configuration also plants two faults from `tests/faults/` in a copy of the project: one unit of
the DAC array drawn in the wrong bit, which LVS catches, and two code ports swapped in the
subcircuit, which the smallest-step row catches.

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
cells into build/layout, `make merged` extracts them with Magic and merges their parallel devices
into build/merged, and `make layout-images` renews their pictures in doc/. `make merged-finger`
writes the cores with the varactor one instance a finger, which
`signoff sim signoff/samtrimvco.toml macro -D cores=merged_finger --corner tt --samples 0` runs as a
check on the tank's loss. CI is `.ci/run`.
