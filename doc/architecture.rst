samtrimvco architecture
=======================

samtrimvco is a hard macro for IHP SG13G2 that sets the clock synthesizer frequency of an
optical-link transceiver. Two common-base Clapp cores on npn13G2 split 2.6 to 3.0 GHz into two
sub-bands, and one core runs at a time. The running core's bias comes from a 5-bit NMOS current
DAC, whose code a successive-approximation search sets in production so that the amplitude at the
divider input just clears a threshold. The supply is 1.08 to 1.32 V and the temperature range is
-40 to 105 C.

This page is the plan as built. It follows the original architecture and its review, and the
section `Changes from the original plan`_ lists where the first cut departs from it and why.

Block diagram
-------------

::

   iref --> bias_dac --> replica --> band_switch --+--> base of vco_core_low  --+ collectors
   code[4:0] --+                     sel, en ------+--> base of vco_core_high --+
   vtune ----------------------------------------> varactor gates            v
   iref --> ref_bias --> vfix (varactor wells), vdet (detector bias)     ef_buffer --> out --> divider load
                                                                               |
   clk --> strongarm <-- amp_detector (peak and idle replica) <----------------+
              |
              +--> cmp --> trim logic (SystemVerilog) --> code[4:0], done, pass

Coils are lumped series RL models with a Q of 10 at 2.8 GHz in the top-level netlist, outside
every drawn cell: a 4 nH tank coil for each core, and a 12 nH choke from each collector to vcc
and from each emitter return to ground.

Blocks
------

Each leaf block is one SPICE subcircuit in ``cells/NAME.spice``. The top level ``samtrimvco``
(``cells/samtrimvco.spice``) holds the coils and instantiates the leaves. It is included by the
benches and is not a signoff cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Ports
   * - vco_core_low, vco_core_high
     - npn13G2 with ten emitters, cap_cmim divider (C1 collector to emitter, C2 emitter to
       ground, C1/(C1+C2) = 0.4), rppd emitter return resistor in series with the external
       choke, tuning branch from the coil through a cap_cmim block, an inversion-mode sg13_lv
       PMOS varactor (well, source and drain tied) and a second cap_cmim block to the base,
       rppd bias resistors (well to vfix, gate to vtune), cap_cmim base bypass
     - col, coil, emit, base, vtune, vfix, gnd
   * - ef_buffer
     - one npn13G2 emitter follower per core with cap_cmim coupling from its collector, rppd
       base bias resistors switched at their DC end by en_low and en_high, shared rppd
       pull-down at out
     - col_low, col_high, en_low, en_high, out, vcc, gnd
   * - band_switch
     - sg13_lv PMOS steering pair from vbias to the selected base, NMOS clamps that ground the
       other base, decode of sel and en, inverters that drive en_low and en_high
     - vbias, sel, en, base_low, base_high, en_low, en_high, vcc, gnd
   * - bias_dac
     - NMOS diode for iref, binary-weighted NMOS mirror branches with series switches, enable
       switch
     - iref, code4..code0, en, idac, gnd
   * - replica
     - PMOS mirror of idac (1 to 4) into a diode-connected npn13G2 with half the core's
       emitters on twice its emitter return
     - idac, vbias, vcc, gnd
   * - ref_bias
     - NMOS copy of the iref diode, PMOS mirror sourcing into an rppd resistor to ground for
       vfix, and the detector's bias
     - iref, vfix, vdet, vcc, gnd
   * - amp_detector
     - cap_cmim coupling from out into a base-emitter junction peak detector and a matched
       idle replica, both biased from one feed derived from vdet, rppd taps that set the
       offset
     - out, vdet, detp, detn, vcc, gnd
   * - strongarm
     - StrongARM comparator with a PMOS input pair and an output SR latch
     - clk, inp, inn, cmp, vcc, gnd
   * - trim logic
     - ``rtl/trim_logic.sv``, successive-approximation search with a code register, done
       and pass for each core
     - clk, rst_n, start, sel, cmp, code_in[4:0], load, code[4:0], done, pass

The top level has the ports iref, vtune, sel, en, code4..code0, clk, cmp, out, vcc and gnd.
Benches drive code[4:0] and take cmp through kit sg13g2 standard cells at transistor level, and
run the trim logic in ngspice with d_cosim and Icarus.

Operation
---------

With en high, band_switch passes vbias to the base of the selected core and grounds the other
base. The emitter returns to ground and the collector to vcc through chokes, so no tail device
needs headroom at cold. The replica carries half the core's current on half the emitters and
twice the emitter return, so the base voltage it makes sets the core's DC current. The emitter
return resistance keeps the average current near that value while the oscillation builds,
because its DC drop is held above the emitter swing (the divider puts 0.4 of the collector
swing on the emitter).

The varactor's well, source and drain sit on the coil side at vfix through a 10 kohm rppd, and
its gate sits on the base side at vtune through about 780 ohm. The capacitance is high while
vfix - vtune exceeds the PMOS threshold, so the frequency rises with vtune. vfix is iref mirrored
by a PMOS into an rppd resistor to ground, about 0.86 V at tt, so the varactor bias never follows vcc.
The gate-side block is the one that sees the base step at each enable, and its low-value bias
resistor to vtune clears that step in about 12 ns. The well side sees no DC step, so vfix takes
no charge from it.

The trim runs one core at a time with vtune at 1.1 V, the weak end of each core. The search
sets the MSB, waits, compares and keeps a bit while the comparator says that the amplitude is
still below the threshold. Code 0 gives no bias current and never oscillates, so the search
ends on the highest code below the threshold. The logic then applies one code more and
compares once more. The held code is the lowest one whose amplitude clears the threshold, and
pass says whether that last comparison cleared it. A search that ends on 31 holds 31 and
compares it as it is. Each trial lasts WAIT_CYCLES + 2 clock periods (8 at the default of 6,
80 ns at 100 MHz). code, done and pass each follow sel, and a search clears the done and pass
of its own core at its start. The tester reads both codes after done and can load either
through code_in with load, which clears that core's done and pass.

Every bias derives from iref, so no block is self-biased, and no block holds a feedback
amplifier.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Limit
   * - low core at tt, vtune 0.1 to 1.1 V
     - 2.42 GHz or lower to 2.82 GHz or higher
     - band_bottom 2600 MHz at every corner
   * - high core at tt, vtune 0.1 to 1.1 V
     - 2.63 GHz or lower to 3.06 GHz or higher
     - band_top 3000 MHz at every corner
   * - overlap at tt
     - 150 MHz
     - 40 MHz, stretch 80 MHz
   * - C1/(C1+C2)
     - 0.4
     -
   * - emitter return DC resistance
     - about 96 ohm (75 ohm rppd and 21 ohm choke)
     - DC drop above the emitter swing at the trim point
   * - core current after trim at tt
     - 2.5 mA
     -
   * - out at the trim point
     - threshold near 440 mVpp at tt
     - amplitude 400 mVpp at every vtune
   * - peak Vce at 1.32 V
     - 1.2 V
     - 1.5 V
   * - start-up to 90%, base charge included
     - 30 ns
     - 50 ns
   * - supply pushing at mid vtune
     - 15 MHz/V
     - 40 MHz/V
   * - replica and DAC current at the trim point
     - 1.2 mA
     -
   * - whole macro at tt
     - 5 mA
     - 11 mA

Changes from the original plan
------------------------------

The tank coil is 4 nH, not about 2 nH. With C1/(C1+C2) near 0.6 and a 2 nH coil, a first
simulation of the core on the kit gave either no tuning range worth having (the varactor had to
be diluted by a divider of about 4 pF) or a large-signal range of 2% to 7%, because the varactor
then swung through its whole C-V curve every cycle. A 4 nH coil halves every capacitor again,
which helps the start-up charge of the base, and the divider of about 2 pF leaves the varactor a
share of the tank large enough for a 20% range at the trimmed amplitude.

C1/(C1+C2) is 0.4, not about 0.6. The DC current stays set by the code only while the emitter
return's DC drop exceeds the emitter swing. With 0.6 of the collector swing on the emitter the
current ran away from 1.3 mA to 6 mA once the core oscillated, and the amplitude was held only by
the collector clamping. With 0.4, and a 96 ohm return, the amplitude follows the replica current
smoothly.

The varactor is a PMOS in its own well, not an NMOS. An NMOS varactor couples its gate to the
grounded substrate in depletion, which cut the tank's parallel resistance four times at the top
of the band. The PMOS keeps both plates on its own terminals. Its well faces the coil, so that
the base step at each enable lands on the gate side, whose bias resistor to vtune is small.

vfix is about 0.86 V at tt. The PMOS varactor's C-V falls off between a source-gate voltage of
0.5 and 0.2 V and rises again into accumulation below about -0.2 V. With vfix at 0.8 V the
tuning curve turned over at the top of vtune. 0.95 V was the aim, but the PMOS mirror then has
too little headroom at slow_cold to hold vfix within 0.05 V/V of vcc, so vfix has its own wide
weak-inversion mirror and sits at the highest level that holds that slope.

The detector diodes are the base-emitter junctions of npn13G2 devices with their collectors on
vcc, so that each peak node is an emitter with a hold capacitor and a bleed resistor. A diode
made by tying base and collector loaded the coupled node with its collector-substrate
capacitance. The shared feed sets both bases at a diode drop plus about 90 mV, so both peak nodes
rest near 0.12 V. detp is tapped at 0.40 of the signal bleed and detn at 0.69 of the replica
bleed, which sets the threshold near 440 mVpp at out in the macro at tt. The detector bench
trips about 30 mVpp lower (411 mVpp at tt), because its drive is a pure sine and the detector
sees only the positive peak. In the macro at tt with code 22 held, out rises 209 mV above its
mean and falls 235 mV below it (the macro deck cut short after the low core's trim, schematic).

The replica carries half the core's current, not a small fraction. The base has about 20 pF to
charge at each enable (bypass and gate-side block), and the replica's mirror output is the only
source that charges it.

Benches
-------

Benches are plain ngspice decks in ``benches/``, with the signoff configuration in
``signoff/samtrimvco.toml``. The whole-macro bench ``macro`` enables the low core with no
initial condition at vtune 1.1 V, runs the trim with the logic in d_cosim, and then measures the
held code after vtune steps to 1.1, 0.85, 0.6, 0.35 and 0.1 V. The points through the middle
of the range catch a dip in amplitude where the varactor changes state. vtune settles at the pin
over about 100 ns, because the step couples through the gate-side block into the base, so the
points after the first are read at about 0.93, 0.71, 0.48 and 0.24 V. It then disables the core, enables it
again and measures the start-up at vtune 0.1 V and then at 1.1 V, and repeats all of it for the
high core. ``benches/post/vco_measure.py`` reads the waveforms that the deck writes and prints
cores_trimmed, f_low_min_mhz, f_high_max_mhz, overlap_mhz, t90_max_ns, amp_min_mvpp,
vce_peak_v, idd_ma, both codes and the CPU time.

The bench ``pushing`` trims both cores at vtune 1.1 V with the logic, then holds each code
with the comparator clock stopped, moves vtune to 0.6 V and steps the supply by 60 mV within
1.08 to 1.32 V, in a second run without the logic so that the time step can be held under a
period over 200. ngspice hangs on a second transient in one run with d_cosim, so the two runs
are two decks under one command.

Block benches for the cores, the DAC with the replica and the band switch, the detector with
the comparator, ef_buffer, ref_bias and the logic's cosimulation sit beside them as make
targets.
