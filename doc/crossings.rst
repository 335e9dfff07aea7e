Crossings
=========

The signoff corners hold process, supply, temperature and passives together (tt, slow_cold and
fast_hot). The crossings below take them apart within the specification's ranges. They are kept
in ``crossings/crossings.toml`` and run one bench at a time with ``make crossings BENCH=NAME``,
outside CI. Figures are from the schematic except where a section names the drawn cells.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply, V
     - Temperature, C
     - Passives and HBT
   * - ss_cold_low_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_hot_low_wcs
     - ss
     - 1.08
     - 105
     - wcs
   * - ss_hot_low_bcs
     - ss
     - 1.08
     - 105
     - bcs
   * - ff_hot_low_bcs
     - ff
     - 1.08
     - 105
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 105
     - wcs
   * - ff_cold_high_bcs
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_cold_high_wcs
     - ff
     - 1.32
     - -40
     - wcs
   * - ss_cold_high_wcs
     - ss
     - 1.32
     - -40
     - wcs

Bias path
---------

dac bench with a stand-in of the 40-emitter core (four npn13G2 with ten emitters, 4 pF of
cap_cmim on the base, 12 ohm of emitter return, no tank), run before the cores were merged. The
figures predate the replica's 0.35 um mirror devices and the cores' 18 ohm emitter return.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low_bcs
     - ss_hot_low_wcs
     - ff_cold_high_wcs
   * - core current at code 15 and 31, mA
     - 3.66, 7.39
     - 4.19, 8.69
     - 4.27, 8.85
   * - smallest code step, uA
     - 226
     - 268
     - 272
   * - core current change at code 15, 1.08 to 1.32 V, %
     - 1.56
     - 1.22
     - 1.48
   * - PMOS headroom at code 31 at 1.08 V, V
     - 0.129
     - 0.222
     - 0.098
   * - base charge, en to 90%, ns
     - 4.9
     - 6.6
     - 5.1
   * - settling to 1% after code 15 to 16, ns
     - 100
     - 107
     - 90

The headroom at ff, -40 C and 1.08 V is 2 mV under the 0.10 V budget. That combination is
inside the specification's ranges and is listed as open. The dac bench was not run at the other
five crossings.

The same bench on the cores and replica as built (18 ohm emitter return, 0.35 um mirror
devices, codes reset to 16), at all eight crossings (``make crossings BENCH=dac``):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low_bcs
     - ss_hot_low_wcs
     - ss_hot_low_bcs
     - ff_hot_low_bcs
     - ff_hot_low_wcs
     - ff_cold_high_bcs
     - ff_cold_high_wcs
     - ss_cold_high_wcs
   * - core current at code 17 and 31, mA
     - 2.94, 5.00
     - 3.29, 5.64
     - 3.35, 5.70
     - 3.46, 5.89
     - 3.40, 5.83
     - 3.12, 5.38
     - 3.14, 5.44
     - 3.02, 5.24
   * - core current change at code 17, 1.08 to 1.32 V, %
     - 2.57
     - 1.46
     - 1.50
     - 1.37
     - 1.35
     - 2.36
     - 2.50
     - 2.70
   * - PMOS headroom at code 31 at 1.08 V, V
     - 0.132
     - 0.221
     - 0.257
     - 0.252
     - 0.216
     - 0.127
     - 0.099
     - 0.104
   * - base charge, en to 90%, ns
     - 6.4
     - 8.5
     - 7.2
     - 5.7
     - 6.9
     - 5.4
     - 6.7
     - 8.0
   * - settling to 1% after code 15 to 16, ns
     - 76.0
     - 79.2
     - 78.1
     - 57.2
     - 58.2
     - 66.0
     - 67.3
     - 76.7

The headroom at ff, -40 C and 1.08 V with wcs passives is 0.099 V, still under the 0.10 V
budget, and the supply change at code 17 exceeds 2% at the four -40 C crossings (2.36 to
2.70%). Both are listed as open.

Follower
--------

ef_buffer bench on the real band_switch and bias path, gain read at 480 mVpp at out, taken again
after the bench was moved to the DAC's present pins (``make crossings BENCH=ef_buffer``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - out DC, V
     - gain
     - current, mA
     - peak across sg13_lv devices, V
   * - ss_cold_low_bcs
     - 0.223
     - 0.700
     - 1.05
     - 1.16
   * - ss_hot_low_wcs
     - 0.303
     - 0.771
     - 1.08
     - 1.13
   * - ss_hot_low_bcs
     - 0.360
     - 0.798
     - 1.13
     - 1.14
   * - ff_hot_low_bcs
     - 0.363
     - 0.786
     - 1.12
     - 1.12
   * - ff_hot_low_wcs
     - 0.309
     - 0.757
     - 1.08
     - 1.11
   * - ff_cold_high_bcs
     - 0.461
     - 0.831
     - 1.23
     - 1.35
   * - ff_cold_high_wcs
     - 0.423
     - 0.813
     - 1.21
     - 1.34
   * - ss_cold_high_wcs
     - 0.419
     - 0.829
     - 1.24
     - 1.35

The gain misses 0.8 at all five 1.08 V crossings (0.700 to 0.798). This is open.

Detector
--------

detector bench, trip amplitude at out (``make crossings BENCH=detector``). The follower column
drives a ramped 2.8 GHz sine onto the low collector and reads out through the real follower. The
core column lets the low core as built run at vtune 0.1 V at fixed codes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - trip, follower drive, mVpp
     - hysteresis, mVpp
     - trip, core drive, mVpp
   * - ss_cold_low_bcs
     - 469.4
     - 11.8
     - 445.8
   * - ss_hot_low_wcs
     - 478.4
     - 24.6
     - no trip within the core's swing
   * - ss_hot_low_bcs
     - 484.0
     - 17.6
     - 432.2
   * - ff_hot_low_bcs
     - 482.8
     - 14.9
     - 425.8
   * - ff_hot_low_wcs
     - 479.7
     - 13.6
     - no trip within the core's swing
   * - ff_cold_high_bcs
     - 517.9
     - 4.6
     - 469.3
   * - ff_cold_high_wcs
     - 514.0
     - 12.3
     - 419.7
   * - ss_cold_high_wcs
     - 517.1
     - 14.0
     - 436.5

At the three ss crossings at 1.08 V the first run stopped at 75 ns on a time step too small at
the comparator's supply source, because the deck's step ceilings of 10 and 8 ps landed on the
clock's breakpoint. Those three rows come from the deck at a 9 ps ceiling, and the other five from
the earlier ceilings. The follower-driven trip leaves the 430 to 500 mVpp window at the three
-40 C, 1.32 V crossings (514.0 to 517.9 mVpp). This is open.

Cores
-----

core bench on the cores as built (18 ohm emitter return, 20 ohm with the choke), at fixed codes:
code 19 at vtune 0.1 V, 20 at 0.1, 0.6 and 1.1 V and 21 at 1.1 V (``make crossings BENCH=core``).
The bench holds a code; it does not search, so a code that is silent here may lie below the code
that a search holds at that crossing. Amplitudes are at out, currents are the core's own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - low core at code 19, 0.1 V: mVpp, mA
     - low core bottom, code 21 at 1.1 V, MHz
     - high core top, code 19 at 0.1 V, MHz
     - high core at code 19, 0.1 V: mVpp, mA
     - peak vce, V
   * - ss_cold_low_bcs
     - 730, 8.4
     - 2696
     - 3369
     - 711, 8.5
     - 1.316
   * - ss_hot_low_wcs
     - silent, 3.6
     - 2386
     - silent
     - silent, 3.6
     - 1.147
   * - ss_hot_low_bcs
     - 774, 8.1
     - 2674
     - 3311
     - 734, 8.0
     - 1.309
   * - ff_hot_low_bcs
     - 774, 8.2
     - 2661
     - 3265
     - 747, 8.3
     - 1.312
   * - ff_hot_low_wcs
     - silent, 3.7
     - 2364
     - silent
     - silent, 3.7
     - 1.164
   * - ff_cold_high_bcs
     - 856, 10.1
     - 2682
     - 3300
     - 840, 10.3
     - 1.615
   * - ff_cold_high_wcs
     - 529, 5.0
     - 2365
     - 3141
     - 408, 4.3
     - 1.469
   * - ss_cold_high_wcs
     - 484, 4.6
     - 2382
     - 3186
     - 351, 4.0
     - 1.450

The passives decide the core's regime. With bcs passives every core that oscillates runs away:
its current doubles from the code's DC value to 8 to 10 mA and its swing reaches 710 to 860 mVpp
at every code and vtune, the low core's bottom then stays at 2661 to 2696 MHz, above the
band_bottom limit of 2600 MHz, and at 1.32 V the peak vce reaches 1.615 V, above 1.5 V. With wcs
passives at 105 C neither core oscillates at codes 19 and 20 at vtune 0.1 V, and at -40 C and
1.32 V the amplitude follows the code (351 to 638 mVpp over the points). The emitter return note
in the design failures gives the cause. These breaks are listed as open under crossings.

Varactor
--------

varactor bench, the low core's RF-variant varactor at 2.8 GHz (``make crossings BENCH=varactor``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - C at 0.1 and 1.1 V, pF
     - C ratio
     - Q at 0.1 and 1.1 V
     - gate resistor's share of the coil's loss, low and high core, 0.1 V
     - driven at the held swing, low core: pF at Vpp
   * - ss_cold_low_bcs
     - 1.096, 3.347
     - 3.05
     - 17.3, 9.0
     - 0.106, 0.078
     - 1.128 at 0.620
   * - ss_hot_low_wcs
     - 1.089, 3.235
     - 2.97
     - 16.5, 9.1
     - 0.086, 0.063
     - 1.126 at 0.618
   * - ss_hot_low_bcs
     - 1.093, 3.252
     - 2.98
     - 16.5, 9.1
     - 0.104, 0.076
     - 1.133 at 0.616
   * - ff_hot_low_bcs
     - 1.157, 3.512
     - 3.03
     - 15.9, 8.5
     - 0.093, 0.068
     - 1.235 at 0.577
   * - ff_hot_low_wcs
     - 1.152, 3.499
     - 3.04
     - 15.9, 8.5
     - 0.078, 0.057
     - 1.207 at 0.587
   * - ff_cold_high_bcs
     - 1.164, 3.610
     - 3.10
     - 16.5, 8.4
     - 0.095, 0.070
     - 1.199 at 0.597
   * - ff_cold_high_wcs
     - 1.158, 3.599
     - 3.11
     - 16.6, 8.4
     - 0.079, 0.058
     - 1.192 at 0.597
   * - ss_cold_high_wcs
     - 1.092, 3.332
     - 3.05
     - 17.3, 9.0
     - 0.088, 0.065
     - 1.123 at 0.619

The low core's gate resistor adds 0.106 and 0.104 of the coil's loss at the two ss crossings
with bcs passives, over the plan's tenth; bcs rppd lowers the resistor. This is listed as open.

Reference bias
--------------

ref_bias bench loaded by both cores' varactor networks (``make crossings BENCH=ref_bias``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vfix, V
     - vfix slope against vcc, V/V (worst point)
     - settling after the vtune step, ns
     - settling after the supply step, ns
   * - ss_cold_low_bcs
     - 0.177
     - 0.023
     - 1196
     - 147
   * - ss_hot_low_wcs
     - 0.220
     - 0.017
     - 1502
     - 195
   * - ss_hot_low_bcs
     - 0.181
     - 0.014
     - 1231
     - 159
   * - ff_hot_low_bcs
     - 0.181
     - 0.010
     - 1275
     - 160
   * - ff_hot_low_wcs
     - 0.220
     - 0.012
     - 1560
     - 198
   * - ff_cold_high_bcs
     - 0.182
     - 0.008
     - 1261
     - 145
   * - ff_cold_high_wcs
     - 0.221
     - 0.011
     - 1545
     - 166
   * - ss_cold_high_wcs
     - 0.219
     - 0.028
     - 1463
     - 163

vfix stays within 0.18 to 0.22 V and its slope under the plan's 0.05 V/V at every crossing.

Drawn cores
-----------

core_edge bench of each drawn core on its extracted layout, ideal coil and chokes and a fixed
base bias (``make crossings-drawn``). The low core runs at vtune 1.1 V against its
band_bottom_alone row (2600 MHz at most), the high core at vtune 0.1 V against band_top_alone
(3000 MHz at least).

.. list-table::
   :header-rows: 1

   * - Crossing
     - low core at 1.1 V, MHz
     - high core at 0.1 V, MHz
   * - ss_cold_low_bcs
     - 2633.5
     - 3251.8
   * - ss_hot_low_wcs
     - 2327.4
     - 3042.8
   * - ss_hot_low_bcs
     - 2602.8
     - 3201.7
   * - ff_hot_low_bcs
     - 2590.0
     - 3166.2
   * - ff_hot_low_wcs
     - 2310.7
     - 3018.5
   * - ff_cold_high_bcs
     - 2618.1
     - 3188.7
   * - ff_cold_high_wcs
     - 2339.4
     - 2963.3
   * - ss_cold_high_wcs
     - 2355.6
     - 3001.1

The low core misses its row at three bcs crossings (2602.8 to 2633.5 MHz) and the high core at
ff, -40 C and 1.32 V with wcs passives (2963.3 MHz). Between bcs and wcs passives each edge
moves by 290 to 320 MHz, more than the placement of the sub-bands allows for. These are listed
as open.

Cores on the rsil return and divider ratio 0.4
----------------------------------------------

After the emitter return moved to rsil and C1/(C1+C2) to 0.4 (5.35 and 4.05 nH coils), the low
core was started from off at fixed codes at the two crossings with bcs passives at -40 C, where
rsil reads 0.68 times its nominal value (one-off decks on the macro, amplitude at out 150 ns after
enable):

.. list-table::
   :header-rows: 1

   * - Crossing, vtune
     - code 8, mVpp
     - code 12, mVpp
     - code 16, mVpp
     - peak vce, V
   * - ss_cold_low_bcs, 0.1 V
     - 525 (silent at 80 ns)
     - 698
     - 697
     - 1.146
   * - ff_cold_high_bcs, 1.1 V
     - 813 (186 at 80 ns)
     - 811
     - 810
     - 1.473

The onset is still hard there, with the same swing at every code from 12 up, as it was on the
rppd return (710 to 860 mVpp at every code), but the peak vce now stays under 1.5 V. This is
listed as open.

Each drawn core's own bench on its extracted layout, after the same change
(``make crossings-drawn``, core_edge, fixed bias of about 0.1 mA an emitter):

.. list-table::
   :header-rows: 1

   * - Crossing
     - low core at vtune 1.1 V, MHz (at most 2600), swing at out, mVpp
     - high core at vtune 0.1 V, MHz (at least 3000), swing at out, mVpp
   * - ss_cold_low_bcs
     - 2714.5, 1512
     - 3299.8, 1565
   * - ss_hot_low_wcs
     - 2285.2, 707
     - 3027.8, 287
   * - ss_hot_low_bcs
     - 2563.8, 1419
     - 3201.7, 1430
   * - ff_hot_low_bcs
     - 2551.1, 1418
     - 3167.0, 1426
   * - ff_hot_low_wcs
     - 2269.0, 716
     - 3004.3, 394
   * - ff_cold_high_bcs
     - 2701.9, 1802
     - 3248.9, 1810
   * - ff_cold_high_wcs
     - 2348.7, 1590
     - 2988.5, 1417
   * - ss_cold_high_wcs
     - 2363.4, 1588
     - 3021.8, 1434

The low core now misses its row at the two bcs crossings at -40 C (2714.5 and 2701.9 MHz, against
2602.8 to 2633.5 MHz at three bcs crossings before), where the fixed bias runs it at 10 to 12 mA
and about 1.5 to 1.8 Vpp at out and the varactor's range closes. The high core misses at ff,
-40 C, 1.32 V with wcs passives by less than before (2988.5 against 2963.3 MHz). The fixed bias of
this bench is not the trimmed code, so the swings are larger than the macro's. These are listed as
open. The other block benches were not run again at the crossings after this change.

Codes held from the trim condition
---------------------------------

A part is searched once, at 27 C and 1.2 V. Each core was held at the codes that the macro's
search holds there on its process and passives and started from off at vtune 0.1 V at every
crossing of -40 and 105 C with 1.08 and 1.32 V, in runs of 150 ns read 135 to 150 ns after the
enable (experiment decks held_tt, held_ss_w, held_ss_b, held_ff_b and held_ff_w outside the
project, drawn cells extracted with the rppd return, the rsil replica return and the mirror of
1 to 7, low tank coil 5.27 nH). Each cell gives the swing at out in mVpp, the time to 90% of it in
ns and the peak vce in V.

.. list-table::
   :header-rows: 1

   * - Process and passives, codes
     - Core
     - -40 C, 1.08 V
     - -40 C, 1.32 V
     - 105 C, 1.08 V
     - 105 C, 1.32 V
   * - tt, typical passives, 19, 21
     - low
     - 474.5, 32.0, 1.058
     - 574.0, 30.5, 1.298
     - 589.9, 36.0, 1.045
     - 659.9, 34.5, 1.286
   * -
     - high
     - 436.5, 30.5, 1.036
     - 522.3, 28.5, 1.275
     - 551.1, 36.0, 1.014
     - 614.0, 33.5, 1.254
   * - ss, wcs passives, 26, 29
     - low
     - 444.7, 26.5, 1.020
     - 544.8, 24.5, 1.258
     - 580.9, 31.0, 0.990
     - 653.1, 28.0, 1.228
   * -
     - high
     - 414.9, 25.0, 0.994
     - 503.6, 23.5, 1.231
     - 545.3, 30.5, 0.951
     - 613.5, 27.5, 1.188
   * - ss, bcs passives, 18, 17
     - low
     - 700.6, 29.0, 1.112
     - 830.6, 28.0, 1.364
     - 741.8, 30.5, 1.104
     - 861.1, 30.5, 1.356
   * -
     - high
     - 557.3, 36.0, 1.073
     - 662.7, 33.0, 1.314
     - 627.3, 41.0, 1.063
     - 703.9, 39.0, 1.305
   * - ff, bcs passives, 18, 16
     - low
     - 696.6, 25.0, 1.117
     - 826.8, 24.5, 1.370
     - 741.4, 26.5, 1.110
     - 860.9, 26.0, 1.363
   * -
     - high
     - 561.5, 36.5, 1.075
     - 660.4, 33.5, 1.317
     - 618.2, 40.5, 1.066
     - 694.1, 38.5, 1.308
   * - ff, wcs passives, 24, 27
     - low
     - 438.3, 26.0, 1.023
     - 532.4, 24.5, 1.262
     - 566.7, 28.5, 0.995
     - 636.9, 27.0, 1.235
   * -
     - high
     - 411.3, 24.5, 0.998
     - 495.3, 23.0, 1.235
     - 535.2, 27.0, 0.957
     - 601.7, 25.5, 1.195

Every case clears 400 mVpp and 50 ns. The smallest swings are at -40 C and 1.08 V with wcs
passives (411.3 mVpp on the high core on ff, 414.9 mVpp on ss), where the follower sets the
swing at low supply, and the slowest start-ups are on the high core at 105 C with bcs passives
(41.0 ns). The largest peak vce is 1.370 V, on the low core on ff with bcs passives at -40 C.

Drawn cores in the macro's bias path
------------------------------------

The core_edge bench runs each drawn core in the macro's own bias and output path at a fixed code,
so it shows a trimmed core rather than a fixed bias. ``make crossings-drawn`` ran it on the merged
extracted cores of this cut (rppd emitter return, rsil replica return, mirror of 1 to 7, coils of
5.37 and 4.46 nH) at codes 19 and 21, the codes that the search held at tt with a 5.27 nH coil.
A part on ss or ff transistors holds other codes (26 and 29 on ss with wcs passives, 24 and 27 on
ff with wcs), so the high core's swing at the wcs crossings is lower here than the part's. Each
cell gives MHz, mVpp at out and the core's current in mA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vco_core_low at vtune 1.1 V
     - vco_core_high at vtune 0.1 V
   * - ss_cold_low_bcs
     - 2599.3, 702, 8.10
     - 3190.8, 679, 8.42
   * - ss_hot_low_wcs
     - 2349.8, 529, 5.38
     - 3031.0, 357, 4.96
   * - ss_hot_low_bcs
     - 2598.3, 755, 8.32
     - 3165.2, 723, 8.78
   * - ff_hot_low_bcs
     - 2588.2, 747, 8.36
     - 3125.4, 725, 8.90
   * - ff_hot_low_wcs
     - 2330.3, 548, 5.72
     - 2995.3, 396, 5.34
   * - ff_cold_high_bcs
     - 2587.0, 819, 9.87
     - 3129.2, 808, 10.26
   * - ff_cold_high_wcs
     - 2324.9, 534, 4.56
     - 3004.8, 366, 4.02
   * - ss_cold_high_wcs
     - 2343.7, 516, 4.32
     - 3038.1, 333, 3.78

The low core's band bottom stays under 2600 MHz at every crossing, at most 2599.3 MHz at
ss_cold_low_bcs, where it read 2720.6 MHz on the fourth cut's return, because the core now runs at
less current when cold. The high core at code 21 reads 2995.3 MHz at ff_hot_low_wcs, under the
band_top limit of 3000 MHz, with 396 mVpp. At the code that an ff part with wcs passives holds from
its own search, the high core's top also fails 3000 MHz at 105 C, at 1.08 and at 1.32 V, and this
crossing is listed as missed.

Not run
-------

The whole macro was not run at the crossings on this cut. Its configuration holds the codes that
the search holds at 27 C and 1.2 V at every crossing of -40 and 105 C with 1.08 and 1.32 V on the
three signoff corners' process and passives (the held rows, README). On the fourth cut's cores,
with the rsil emitter return, the macro's own search at ss_hot_low_wcs held code 31, the top of
the DAC, on both cores, and the high core stayed silent there (0.12 mVpp) while the low core
reached 282 mVpp. The other block benches were not run at the crossings on this cut.
