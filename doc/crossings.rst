Crossings
=========

The signoff corners hold process, supply, temperature and passives together (tt, slow_cold and
fast_hot). The crossings below take them apart within the specification's ranges. They are kept
in ``crossings/crossings.toml`` and run one bench at a time with ``make crossings BENCH=NAME``,
outside CI. Every figure on this page is from the schematic.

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

ef_buffer bench on the real band_switch and bias path, gain read at 480 mVpp at out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - out DC, V
     - gain
     - current, mA
     - peak across sg13_lv devices, V
   * - ss_cold_low_bcs
     - 0.222
     - 0.719
     - 1.19
     - 1.22
   * - ss_hot_low_wcs
     - 0.302
     - 0.794
     - 1.17
     - 1.22
   * - ss_hot_low_bcs
     - 0.358
     - 0.807
     - 1.22
     - 1.22
   * - ff_hot_low_bcs
     - 0.361
     - 0.800
     - 1.19
     - 1.19
   * - ff_hot_low_wcs
     - 0.309
     - 0.788
     - 1.14
     - 1.20
   * - ff_cold_high_bcs
     - 0.459
     - 0.860
     - 1.41
     - 1.44
   * - ff_cold_high_wcs
     - 0.421
     - 0.853
     - 1.39
     - 1.44
   * - ss_cold_high_wcs
     - 0.418
     - 0.858
     - 1.42
     - 1.46

The gain misses 0.8 at three of the 1.08 V crossings, as it does at slow_cold (0.705). This is
open.

Detector
--------

detector bench, trip amplitude at out. The follower column drives a ramped 2.8 GHz sine onto the
low collector and reads out through the real follower. The core column runs the first-cut low core
at vtune 0.1 V at fixed codes, so it does not describe the cores as built.

.. list-table::
   :header-rows: 1

   * - Crossing
     - trip, follower drive, mVpp
     - trip, core drive, mVpp (code)
   * - ss_cold_low_bcs
     - 465
     - 429 (31)
   * - ss_hot_low_wcs
     - 470
     - no trip within the core's swing
   * - ss_hot_low_bcs
     - 485
     - 443 (20)
   * - ff_hot_low_bcs
     - 480
     - 449 (20)
   * - ff_hot_low_wcs
     - 469
     - no trip within the core's swing
   * - ff_cold_high_bcs
     - 527
     - 472 (12)
   * - ff_cold_high_wcs
     - 504
     - 431 (31)
   * - ss_cold_high_wcs
     - 505
     - 425 (31)

The follower-driven trip leaves the 430 to 500 mVpp window at the three -40 C, 1.32 V
crossings, where the follower no longer clips the bottom of the swing. This is open.

Not run
-------

The core, varactor, ref_bias and drawn-core benches have not been run at the crossings with the
cores as built, the dac bench has not been run again on the current replica, and the macro has
not been run at any crossing. The corners are therefore not closed.
