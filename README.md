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

This is the fourth cut. The emitter return is rsil, the divider ratio is 0.4, the tank coils are
5.35 and 4.05 nH, and every trial of the search starts its core from off. With these changes
every row of the specification that the whole-macro and pushing benches judge is met at tt,
slow_cold and fast_hot on the schematic, and over the ten mismatch samples at tt. All four cells
that are to be drawn are drawn (DRC clean, LVS matched, simulated from extraction in their own
configurations), but the macro still simulates their schematics. The model, the agreement bench,
the logic's bench, reset test and flow, the planted faults of the model and logic and the
datasheet are not built yet. Every row that is not met, every part not yet built and the open
items of the reviews and crossings are in `signoff/pending`, which CI prints.

## Results

The figures below are from the schematic, from `signoff sim` runs of the macro and pushing
benches on this cut (macro step ceiling of 9 ps). The clean-clone CI run (`.ci/run` on commit
e04c064 with an empty HOME on 8 cores) gave the same worst value for every row and took 2063 s of
wall time against the aim of 30 minutes, 1831 s of it in the models configuration. The macro runs at 1.2, 1.08 and 1.32 V at tt,
slow_cold and fast_hot, and at 1.32 V at tt and slow_cold for the peak vce, and pushing at the
codes that the macro holds there.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function (cores trimmed) | at least 2 | 2 | 2 | 2 |
| band_bottom, MHz | at most 2600 | 2483.2 | 2433.4 | 2572.5 |
| band_top, MHz | at least 3000 | 3234.6 | 3183.1 | 3298.5 |
| overlap, MHz | at least 40 (stretch 80) | 91.8 | 122.3 | 47.7 |
| startup, ns | at most 50 | 29.5 | 25.3 | 39.8 |
| amplitude, mVpp | at least 400 | 531.7 | 463.0 | 567.5 |
| vce_peak at 1.32 V, V | at most 1.5 | 1.344 | 1.321 | 1.377 |
| supply_pushing, MHz/V | at most 40 | 34.5 | 24.4 | 26.8 |
| current, mA | at most 11 (tt) | 10.68 | 11.49 | 11.33 |
| phase_noise, dBc/Hz (stretch, Leeson estimate at the held codes) | at most -110 | -114.4 | -115.1 | -114.7 |

amplitude_mismatch reads 484.9 to 567.8 mVpp over its ten samples at tt, so every sample holds.
The codes held over the samples are 21 to 24 on the low core and 23 to 27 on the high core, and
the macro's current over them reads 9.94 to 11.40 mA (the current row is judged on the nominal
run alone). The phase-noise row comes from `signoff sim` runs of the phase_noise bench on the
schematic at the three corners, at the held codes of the table below and vtune 0.6 V, after the
bench was changed to read the loaded Q on the running core. The loaded Q read 3.49 and 3.55 at
tt, 3.66 and 3.73 at slow_cold and 3.38 and 3.48 at fast_hot (low and high core), and at every
corner the high core gives the worse estimate. The CI run of the earlier bench, at code 31 from
the idle tank, gave -112.7, -107.1 and -115.5 dBc/Hz.

| Macro figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| held codes, low and high core | 22, 25 | 26, 29 | 21, 22 |
| low core band, MHz | 2483.2 to 2877.1 | 2433.4 to 2832.0 | 2572.5 to 2931.2 |
| high core band, MHz | 2785.3 to 3234.6 | 2709.7 to 3183.1 | 2883.5 to 3298.5 |
| low core, swing at the held code and one below in the search, mVpp | 556.3, 532.7 | 495.9, 481.1 | 650.5, 616.6 |
| high core, same, mVpp | 531.2, 507.3 | 462.4, 450.2 | 567.6, 527.9 |
| start-up at vtune 0.1 V, low and high core, ns | 29.5, 28.9 | 25.3, 23.6 | 39.5, 39.8 |
| start-up at vtune 1.1 V, low and high core, ns | 23.7, 26.1 | 20.9, 24.7 | 28.6, 28.2 |
| CPU time of one run, s | 690 | 924 | 601 |

The held code is one above the lowest code that clears the threshold 50 ns after its core's
enable, so the swing one code below the held code also clears. The cores clear near 510 to
530 mVpp at tt, above the detector window of 430 to 500 mVpp, because the detector lags a start
from off (see `signoff/pending`).

Block figures, each from its own bench at the corner named (`signoff sim`, schematic). The dac
rows are from this cut. The ref_bias, ef_buffer and detector rows are from the third cut and were
not run again after the cores and band_switch changed.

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

Supply current of each block from the current bench on the schematic at tt, with each core at its
held code (22 and 25) and averaged from 400 to 450 ns after its enable. The sum of the blocks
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
| band_switch | 1184.5 | steering on-resistance, ohm (at most 100) | 47.5 | 69.3 | 35.1 |
| bias_dac | 5571.3 | smallest code step, uA (at least 2.5) | 4.57 | 4.33 | 4.79 |
| vco_core_low | 66442.8 | frequency at vtune 1.1 V, MHz (at most 2600) | 2456.9 | 2391.6 | 2546.4 |
| vco_core_high | 64810.3 | frequency at vtune 0.1 V, MHz (at least 3000) | 3127.7 | 3082.3 | 3159.7 |

The figures of band_switch and bias_dac come from `signoff run` on their own configurations,
which ended SIGNOFF PASS on extracted capacitance at the three corners. The cores' figures come
from `signoff sim` runs of the core_edge bench on the extracted cores at the three corners. That
bench runs each core with ideal coils in the macro's own bias and output path (ref_bias, bias_dac,
replica, band_switch, ef_buffer and the detector) at the code held at tt, 22 for the low core and 25
for the high core. There the low core ran at 9.13, 8.78 and 9.42 mA with 757, 648 and 868 mVpp at
out (tt, slow_cold, fast_hot), and the high core at 8.61, 8.11 and 9.69 mA with 684, 559 and
838 mVpp. On the schematic at tt the same bench gave 2488.2 MHz, 8.54 mA and 714 mVpp for the low
core and 3232.0 MHz, 6.28 mA and 529 mVpp for the high core. The earlier bench, which biased the
core from a fixed replica into an ideal follower sink, gave 2447.3 to 2542.7 MHz and 3038.4 to
3140.4 MHz. The cells' pictures are `doc/layout_*.png`. The bias_dac configuration also plants
two faults from `tests/faults/` in a copy of the project: one unit of the DAC array drawn in the
wrong bit, which LVS catches, and two code ports swapped in the subcircuit, which the smallest-step row catches.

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
