# samtrimvco

samtrimvco is a hard macro for IHP SG13G2: a switched dual-core common-base Clapp VCO on npn13G2
that covers 2.6 to 3.0 GHz in two sub-bands, for the clock synthesizer of an optical-link
transceiver. One core runs at a time. Its bias comes from a 5-bit NMOS current DAC through an npn
replica, and the DAC code is trimmed in production by a successive-approximation search on an
amplitude detector and a StrongARM comparator. The supply is 1.08 to 1.32 V and the temperature
range is -40 to 105 C. The design is described in `doc/architecture.rst`, and its review in
`doc/design_review.rst`.

```
 iref --> bias_dac --> replica --> band_switch --+--> base of vco_core_low  --+ collectors
 code[4:0] --+                     sel, en ------+--> base of vco_core_high --+
 vtune ----------------------------------------> varactor gates            v
 iref --> ref_bias --> vfix, detector bias                             ef_buffer --> out --> divider load
                                                                             |
 clk --> strongarm <-- amp_detector (peak and idle replica) <----------------+
            |
            +--> cmp --> trim logic (SystemVerilog) --> code[4:0], done, pass
```

## Status

This is the first cut. Every block is a transistor schematic on the kit, and nothing is drawn.
The list of unmet rows and parts not yet built is `signoff/pending`, which CI prints.

## Results

Figures are from the schematic, with estimated wire loads, at the corner named.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| detector trip, mVpp at out | 499 | not yet run with the present taps | not yet run with the present taps | detector |
| detector settle after a step, ns (fall, rise) | 15.8, 15.8 | | | detector |
| vfix, V | 0.860 | 0.926 | 0.784 | ref_bias |
| vfix slope over 1.08 to 1.32 V, V/V | 0.030 | 0.048 | 0.030 | ref_bias |
| follower out DC level, V | 0.441 | 0.305 | 0.617 | ef_buffer |
| follower gain at 2.8 GHz | 0.81 | 0.63 | 0.88 | ef_buffer |
| peak across any sg13_lv device in band_switch, V | 1.24 | 1.21 | 1.35 | ef_buffer |

The macro rows (cores_trimmed, band edges, overlap, start-up, amplitude, peak Vce, supply
current, both codes and CPU time) have not yet been run with the present cells at any corner, so
they are not in the table. They are on the pending list.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice,
Icarus Verilog, Python 3 with numpy and the IHP SG13G2 kit under `PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## Commands

Run the main job, the whole-macro bench at the typical corner:

    make macro

Pass the tests (measurement scripts and the logic testbench):

    make test

Block benches run one corner each, for example `make detector CORNER=slow_cold`. CI is `.ci/run`.
