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

This is the fifth cut: the fourth cut closed on its drawn cells. The macro configuration now
simulates the two cores, band_switch and bias_dac on their extracted netlists, merged by the
build (`layout/merge_devices.py`) into one instance for each group of parallel devices, with the
varactor one instance a drawn RF cell. The cores' varactor cells are drawn without their gate
ring, the emitter return is 24.0 ohm of rsil at tt, the tank coils are 5.27 and 4.46 nH, and the
macro bench integrates with the trapezoidal rule. Every row of the specification that the macro
and pushing benches judge is met on the extracted cells at tt, slow_cold and fast_hot and over
the ten mismatch samples at tt, with the search run at each corner itself. A part is searched
once, at 27 C and 1.2 V, and a code searched there fails the amplitude and start-up rows at
105 C. The model, the agreement bench, the logic's bench, reset test and
flow, the planted faults of the model and logic and the datasheet are not built yet, and the
crossings were not run on this cut. Every row that is not met, every part not yet built and the
open items of the reviews and crossings are in `signoff/pending`, which CI prints.

## Results

The extracted figures are from `signoff sim` runs of the macro, pushing and phase_noise benches
with the four drawn cells extracted and merged, on this cut. The schematic figures beside them
are from `signoff sim ... macro --schematic` runs of the same design (named s_tt, s_slow_cold and
s_fast_hot); the schematic no longer sets the design, because the cores are sized on their
extracted netlists. The macro runs at 1.2, 1.08 and 1.32 V at tt, slow_cold and fast_hot, and at
1.32 V at tt and slow_cold for the peak vce.

| Row | Limit | tt, extracted | tt, schematic | slow_cold, extracted | slow_cold, schematic | fast_hot, extracted | fast_hot, schematic |
|---|---|---|---|---|---|---|---|
| function (cores trimmed) | at least 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| band_bottom, MHz | at most 2600 | 2454.0 | 2486.3 | 2398.2 | 2428.6 | 2533.0 | 2571.9 |
| band_top, MHz | at least 3000 | 3093.6 | 3095.9 | 3047.6 | 3046.3 | 3141.9 | 3157.4 |
| overlap, MHz | at least 40 (stretch 80) | 171.7 | 210.2 | 192.8 | 239.6 | 133.2 | 170.1 |
| startup, ns | at most 50 | 35.0 | 27.1 | 30.8 | 23.0 | 37.3 | 34.7 |
| amplitude, mVpp | at least 400 | 533.0 | 520.0 | 469.4 | 463.6 | 599.8 | 581.0 |
| vce_peak at 1.32 V, V | at most 1.5 | 1.333 | not run | 1.316 | not run | 1.360 | 1.352 |
| supply_pushing, MHz/V | at most 40 | 13.0 | not run | 19.7 | not run | 24.5 | not run |
| current, mA | at most 11 (tt) | 8.76 | 10.50 | 9.71 | 10.93 | 9.10 | 9.93 |
| phase_noise, dBc/Hz (stretch, Leeson estimate at the held codes) | at most -110 | -114.9 | not run | -116.4 | not run | -115.4 | not run |

amplitude_mismatch reads 507.6 to 549.4 mVpp over its ten samples at tt on the extracted cells,
so every sample holds (worst sample 6). The codes held over the samples are 20 to 22 on the low
core and 22 to 26 on the high core, the overlap reads 168.0 to 177.0 MHz, and the macro's current
reads 8.43 to 9.31 mA (the current row is judged on the nominal run alone). The pushing bench's
null run reads 0.0007, 2.25 and 1.62 MHz/V at tt, slow_cold and fast_hot. With the varactor one
instance a finger (`-D cores=merged_finger`), a stated check on the tank's loss, the macro holds
codes 19 and 20 at tt with 636 and 584 mVpp, each 5.0 to 5.4% above the code below, and codes 18
and 19 at fast_hot with 712 and 655 mVpp (24.0 ohm return). The phase-noise estimate is taken on
the running core at the held codes and vtune 0.6 V, from a loaded Q of 3.94 and 4.02 at tt, 4.27
and 4.35 at slow_cold and 3.73 and 3.84 at fast_hot (low and high core), and the high core gives
the worse estimate at every corner.

| Macro figure, extracted | tt | slow_cold | fast_hot |
|---|---|---|---|
| held codes, low and high core | 21, 24 | 23, 27 | 21, 23 |
| low core band, MHz | 2454.0 to 2830.3 | 2398.2 to 2786.7 | 2533.0 to 2877.9 |
| high core band, MHz | 2658.6 to 3093.6 | 2593.9 to 3047.6 | 2744.7 to 3141.9 |
| low core, swing at the held code and one below in the search, mVpp | 559.1, 534.3 | 486.8, 468.8 | 656.2, 622.6 |
| high core, same, mVpp | 533.6, 510.5 | 469.0, 456.5 | 600.1, 564.1 |
| CPU time of one run, s | 655 | 747 | 513 |

The held code is one above the lowest code that clears the threshold 50 ns after its core's
enable, so the swing one code below the held code also clears. The swing rises by 2.7 to 5.5% a
code around the held code. The plan's window of 430 to 650 mVpp at the held code is left by
6 mVpp on the low core at fast_hot, and the high core at slow_cold rises by 2.7% against the
plan's 3% (see `signoff/pending`). The band edges are read 50 to 65 ns after the enable, while
the start-up still pulls the varactor gate below vtune; at tt the low core's bottom read that way
sits 4.5 MHz above its settled value (edge_settle bench, schematic).

CPU time of the macro bench on the extracted cells is 513 to 747 s at the three corners and 655 to
809 s over the samples, and 731, 840 and 611 s on the schematic (tt, slow_cold, fast_hot). The
pushing bench takes 416 to 520 s a corner. The clean-clone CI run (`.ci/run` on commit 2cd591a,
with an empty HOME on 8 cores) gave the same figure for every row as the runs above, ended
SIGNOFF OPEN on the macro configuration with only the model's and the logic's six rows failing,
and took 1766 s of wall time against the aim of 30 minutes, 1675 s of it in the macro
configuration. Its simulations took 11821 CPU-seconds by ngspice's own count (10599 in the macro
bench's fifteen runs, 1125 in pushing, 98 in core_edge), and the machine's counters gave about
12700 CPU-seconds for the whole run with some other work beside it, so CI is over its budget of
3 CPU-hours (see `signoff/pending`).

Block figures, each from its own bench at the corner named (`signoff sim`, schematic). The dac
rows are from the fourth cut and the ref_bias, ef_buffer and detector rows from the third, and
none was run again on this cut.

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
return, coils of 5.35 and 4.05 nH), with each core at the code it held then (22 and 25), averaged
from 400 to 450 ns after its enable. The bench was not run on this cut's extracted cells (see
`signoff/pending`); the whole macro reads 8.76 mA there at tt. The sum of the blocks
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
| vco_core_low | 66442.8 | frequency at vtune 1.1 V, MHz (at most 2600) | 2450.1 | 2389.7 | 2530.1 |
| vco_core_high | 64810.3 | frequency at vtune 0.1 V, MHz (at least 3000) | 3090.1 | 3045.2 | 3136.7 |

The drawn cells' figures come from the clean-clone CI run, where each cell's own configuration
ended SIGNOFF PASS on its merged extracted netlist at the three corners. The cores' bench,
core_edge, runs each core with ideal coils in the macro's own bias and output path (ref_bias,
bias_dac, replica, band_switch, ef_buffer and the detector) at the code held at tt, 21 for the
low core and 24 for the high core. There the low core ran at 6.41, 6.35 and 6.84 mA with 657,
534 and 779 mVpp at out (tt, slow_cold, fast_hot), and the high core at 5.59, 5.54 and 5.75 mA
with 531, 429 and 629 mVpp. The cells' pictures are `doc/layout_*.png`. The bias_dac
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
