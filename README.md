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
Both cores trim and oscillate in the whole-macro bench at the typical corner. The rows that are
not met yet, and the parts not yet built, are in `signoff/pending`, which CI prints. The main
open faults are the base headroom at slow_cold, where both cores end on code 31, the turnover
of the tuning curve near vtune 0.7 V, and the detector's offset under mismatch.

## Results

Figures are from the schematic, with estimated wire loads. The macro rows come from the signoff
run in CI (`signoff run signoff/samtrimvco.toml`), and the block figures from the block benches
run with `signoff sim` at the corner named. slow_cold is ss, 1.08 V and -40 C with wcs passives
and HBT. fast_hot is ff, 1.32 V and 105 C with bcs passives and HBT.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| cores trimmed (function) | at least 2 | 2 | 0 | 2 |
| lowest frequency of the low core, MHz | at most 2600 | 2486 | 2384 | 2552 |
| highest frequency of the high core, MHz | at least 3000 | 3111 | 3075 | 3160 |
| overlap, MHz | at least 40 | 157 | 228 | 116 |
| start-up to 90%, ns | at most 50 | 34.6 | 26.6 | 37.6 |
| amplitude after trim, worst over vtune, mVpp | at least 400 | 389 | 132 | 415 |
| peak Vce at 1.32 V, V | at most 1.5 | 1.16 | 1.10 | 1.21 |
| supply current after trim, mA | at most 11 | 6.2 | | |
| phase noise at 1 MHz, Leeson estimate, dBc/Hz (stretch) | at most -110 | -112.2 | -105.3 | -114.7 |
| supply pushing at mid vtune, MHz/V (bias not settled) | at most 40 | 2188 | 2575 | 503 |

vtune is still settling when the macro bench reads its points after the first, so the last
point is taken at about 0.24 V at the pin rather than 0.1 V. The lowest frequencies above are
therefore higher than those at 0.1 V, and the amplitude is read at about 0.93, 0.71, 0.48 and
0.24 V.

Over ten mismatch samples at tt the worst amplitude after trim is 255 mVpp, and six samples
leave the low core on code 31 with pass low.

| Macro run | tt | slow_cold | fast_hot |
|---|---|---|---|
| low core band, MHz | 2486 to 2853 | 2384 to 2819 | 2552 to 2898 |
| high core band, MHz | 2697 to 3111 | 2591 to 3075 | 2782 to 3160 |
| code held, low and high core | 22, 13 | 31, 31 | 12, 9 |
| CPU time of one run, s | 864 | 734 | 871 |

The plan holds a macro run to 4 CPU-minutes. One run takes 12 to 17 CPU-minutes in the CI
run, three to four times over, because the deck holds the time step at 8 ps, about a 45th of a
period, over 2 us of simulated time. The whole of `.ci/run` took 44 minutes (2614 s) of wall
time on 8 cores against an aim of 30.

The pushing figures come from a held-code run that is too short for the base and varactor
bias to settle, so they measure that settling as much as the supply. The row is open.

| Block figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| detector trip, mVpp at out | 411 | below 400 | 455 | detector |
| detector settle after a step down and up, ns | 26.0, 5.8 | | 15.6, 5.6 | detector |
| vfix, V | 0.860 | 0.926 | 0.784 | ref_bias |
| vfix slope over 1.08 to 1.32 V, V/V | 0.030 | 0.048 | 0.030 | ref_bias |
| vfix settling after iref steps on, us | 5.5 | | | ref_bias |
| follower out DC level, V | 0.439 | 0.302 | 0.616 | ef_buffer |
| follower gain at 2.8 GHz | 0.82 | 0.64 | 0.88 | ef_buffer |
| peak across any sg13_lv device in band_switch, V | 1.24 | 1.21 | 1.35 | ef_buffer |

The detector bench drives out with a pure sine. In the macro the threshold sits about 30 mVpp
higher, near 440 mVpp at tt, because the detector follows only the positive peak and the
follower's output swings further below its mean than above it.

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice,
Icarus Verilog, Python 3 with numpy and the IHP SG13G2 kit under `PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## Commands

Run the main job, the whole-macro bench at the typical corner:

    make macro

It runs the nominal case, the ten mismatch samples and the 1.32 V case side by side, one
ngspice thread each, and prints the figures of every row that the bench serves.

Pass the tests (measurement scripts and the logic testbench):

    make test

Block benches run one corner each, for example `make detector CORNER=slow_cold`. CI is `.ci/run`.
