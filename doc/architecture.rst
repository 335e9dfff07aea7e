samtrimvco architecture
=======================

samtrimvco is a hard macro for IHP SG13G2 that sets the clock synthesizer frequency of an
optical-link transceiver. Two common-base Clapp cores on npn13G2 split 2.6 to 3.0 GHz into two
sub-bands, and one core runs at a time. The running core's bias comes from a 5-bit NMOS current
DAC, whose code a successive-approximation search sets in production so that the amplitude at the
divider input just clears a threshold. The supply is 1.08 to 1.32 V and the temperature range is
-40 to 105 C.

Block diagram
-------------

::

   iref --> bias_dac --> replica --> band_switch --+--> base of vco_core_low  --+ collectors
   code[4:0] --+                     sel, en ------+--> base of vco_core_high --+
   vtune ----------------------------------------> varactor gates            v
   iref --> ref_bias --> vfix (varactor source and drain), vdet, isink    ef_buffer --> out --> divider load
                                                                               |
   clk --> strongarm <-- amp_detector (peak and idle replica) <----------------+
              |
              +--> cmp --> trim logic (SystemVerilog) --> code[4:0], done, pass, run (the macro's en)

Coils are lumped series RL models with a Q of 10 at 2.8 GHz in the top-level netlist, outside
every drawn cell: a tank coil for each core (5.37 nH low, 4.46 nH high), a 12 nH choke from each
collector to vcc and a 1.5 nH choke from each emitter return to ground.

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
     - four npn13G2 with ten emitters each, cap_cmim divider (C1 collector to emitter, C2
       emitter to ground, C1/(C1+C2) = 0.4), rppd emitter resistor in series with the external
       choke, tuning branch from the coil through a cap_cmim block, an inversion-mode
       sg13_lv_nmos varactor in the kit's RF variant (24 instances of 40/0.3 um in four fingers
       in the low core, 26 in the high core, bulk on the substrate) and a base-side cap_cmim
       block onto a hold capacitor, rppd bias resistors (gate to vtune, source and drain to
       vfix), cap_cmim base bypass
     - col, coil, emit, base, vtune, vfix, gnd
   * - ef_buffer
     - one npn13G2 emitter follower per core with cap_cmim coupling from its collector, rppd
       base bias resistors switched at their DC end by en_low and en_high, which follow sel
       alone, shared NMOS current
       sink at out mirrored from isink
     - col_low, col_high, en_low, en_high, isink, out, vcc, gnd
   * - band_switch
     - sg13_lv PMOS steering pair from vbias to the selected base, NMOS clamps that ground the
       other base, decode of sel and en, inverters from sel that drive en_low and en_high
     - vbias, sel, en, base_low, base_high, en_low, en_high, vcc, gnd
   * - bias_dac
     - NMOS diode for iref, 31 binary-weighted unit NMOS devices, each under a shield device on
       its gate, with a series switch for each bit between units and shields
     - iref, code4..code0, idac, gnd
   * - replica
     - self-cascode PMOS mirror of idac (1 to 7) into a diode-connected npn13G2 with four
       emitters on a 120 ohm rsil return
     - idac, vbias, vcc, gnd
   * - ref_bias
     - cascoded NMOS copy of iref, 20 to 1 PMOS mirror into 1 kohm of rppd with 40 pF of
       cap_cmim for vfix, the follower sink's reference and the detector's bias
     - iref, vfix, vdet, isink, vcc, gnd
   * - amp_detector
     - cap_cmim coupling from out into a base-emitter junction peak detector and a matched
       idle replica whose base sits a fraction of a Vbe higher, rppd bleeds that set the
       devices' current ratio, RC feeds to the comparator
     - out, vdet, detp, detn, vcc, gnd
   * - strongarm
     - StrongARM comparator with a PMOS input pair and an output SR latch
     - clk, inp, inn, cmp, vcc, gnd
   * - trim logic
     - ``rtl/trim_logic.sv``, successive-approximation search with a code register, done
       and pass for each core, and run, the macro's enable, which holds the core off at the
       start of every trial and at the end of each search trial
     - clk, rst_n, start, sel, cmp, en, code_in[4:0], load, code[4:0], done, pass, run

The top level has the ports iref, vtune, sel, en, code4..code0, clk, cmp, out, vcc and gnd.
iref takes a 20 uA reference current from the bench, the value that every bench uses, and out
drives the divider input, modelled as 100 fF of cap_cmim, for which the figures hold.
Benches drive code[4:0] and take cmp through kit sg13g2 standard cells at transistor level, and
run the trim logic in ngspice with d_cosim and Icarus.

Operation
---------

With en high, band_switch passes vbias to the base of the selected core and grounds the other
base. en acts on band_switch alone, so bias_dac and the replica stay biased while both cores are
off, and a start-up waits only for the selected base to charge from the replica's mirror output.
The emitter returns to ground and the collector to vcc through chokes, so no tail device needs
headroom at cold. The replica runs four emitters, a tenth of the core's 40, and the base
voltage that it makes sets the core's DC current. The emitter return holds the average current
near that value while the oscillation builds. It is an rppd resistor of 24.0 ohm at tt in
series with the choke's 2.6 ohm, while the replica copies 12 ohm, so the core runs below ten
times the replica's current. The return must drop about as much as the emitter's peak swing, or
the base-emitter junction rectifies, the average current grows with the swing and only limiting
holds the amplitude. The divider ratio of 0.4 keeps the collector-emitter swing low for a given
swing at out.

A code is searched once, at 27 C, and must hold from -40 to 105 C. The transconductance at a
given current falls as 1/T, so the bias makes the core's current at a held code rise about as the
absolute temperature does. The replica's 120 ohm return is rsil (+3100 ppm/K, 94 ohm at -40 C and
148 ohm at 105 C) and the core's is a short, wide rppd (23.9 ohm at -40 C and 24.2 ohm at
105 C), so the base voltage follows rsil. The core runs at about half the replica's current
density, and the Vbe difference adds a small PTAT term. At DC the core's current at a held code
moves from 0.83 of its 27 C value at -40 C to 1.19 at 105 C. The loop gain and the settled swing
at a held code then stay close to their 27 C values over the range, and a cold core, which would
otherwise run strongest, runs at less current, which holds its peak Vce and its band bottom
down.

The replica's mirror of 1 to 7 sets the DAC's full scale. The passives set the code more than
the transistors do, and at the trim condition the core is weakest with wcs passives, on ss and
on ff transistors alike, so the full scale is set there, with the search finding a clearing code
below 31 and a code to spare for the held margin.

The varactor's gate faces the coil through the coil-side block and sits at vtune through an
rppd. Its source and drain face the base through the base-side block and sit at vfix, 0.2 V
above ground, through an rppd, with a hold capacitor to ground that takes most of the base's
step at each enable. Its bulk is the grounded substrate, so the channel only inverts or depletes
for vtune from 0.1 to 1.1 V, and the frequency falls with vtune. No varactor terminal shares a
DC node with vcc. The gate resistor is sized to add less than a tenth of the coil's loss at the
trim point, and the tuning port's time constant follows from it (varactor bench).

The trim runs in production at 27 C and 1.2 V, one core at a time with vtune at 0.1 V, the top
of each sub-band, where the swing is smallest. The part then runs over the whole supply and
temperature range on the codes that it holds. The tester's enable enters the logic, and the logic's run drives the macro's en, so
run is en except during a search, when it holds the core off for the first OFF_CYCLES periods of
every trial, and in each search trial for its last period too, from the edge on which the logic
samples the comparison; the confirmation keeps its core on, so the core runs on at the held code.
The trial's code is applied at its start, while the core is off. Each trial lasts
WAIT_CYCLES + 2 clock periods. The comparator evaluates two periods before its end, and the logic
samples its output one period later. At the defaults (WAIT_CYCLES 8, OFF_CYCLES 3, 100 MHz) a
trial lasts 100 ns, the core is enabled at 30 ns, the comparator evaluates at 80 ns, and the
logic samples it at 90 ns, where a search trial's core turns off. The bias path thus has 80 ns
to settle on the new code, and the comparison falls 50 ns after the core's enable. A trial thus asks
whether the core, started from off at that code, clears the threshold within 50 ns, which bounds
the start-up at the code that the search holds. With OFF_CYCLES at 4, which leaves 40 ns from
enable to comparison, the detector lagged the swing at the comparison and the held codes rose by
one to two (see the design failures). The followers and the detector stay biased
through the off time, because en_low and en_high follow sel alone.

The search sets the MSB, waits, compares and keeps a bit while the comparator says that the
amplitude is still below the threshold. Code 0 gives no bias current and never oscillates, so the
search ends on the highest code below the threshold. The logic then applies two codes more and
compares once more. The held code is one above the lowest code that cleared, so that its
confirmation and every later start-up clear with a code of margin, and pass says whether that
last comparison cleared it. A start from off at the lowest clearing code crosses the threshold
close to the comparison, and a confirmation there failed at fast_hot (see the design failures).
A search that ends on 29 or higher holds 31, and one that ends on 30 or 31, which leaves no
code of margin, reports pass low.

Both codes reset to 16, the first trial's code, because the replica mirror's gate takes over
100 ns to come up from code 0, which would spoil the first comparison. code, done and pass each
follow sel, and a search clears the done and pass of its own core at its start. The tester reads
both codes after done and can load either through code_in with load, which clears that core's
done and pass. sel must stay steady through a search, because band_switch follows it at once
while the search stays on the core latched at its start. A search must not directly follow a
load of code 0, for the same reason as the reset code.

The detector's offset is set by the idle replica's base sitting a fraction of a Vbe above the
signal base and by the signal device running at 2.2 times the replica's current. Both terms
follow the peak detector's conversion loss with temperature, from resistor ratios alone.

Every bias derives from iref, so no block is self-biased, and no block holds a feedback
amplifier.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Limit
   * - bottom of the low core, vtune 1.1 V
     - 2.55 GHz or lower at every corner and crossing
     - band_bottom 2600 MHz at every corner
   * - top of the high core, vtune 0.1 V
     - 3.05 GHz or higher at every corner and crossing
     - band_top 3000 MHz at every corner
   * - overlap of the two cores
     - 120 MHz
     - 40 MHz, stretch 80 MHz
   * - C1/(C1+C2)
     - 0.4
     -
   * - core current density at the trimmed code
     - about 0.1 mA an emitter
     -
   * - replica mirror at slow_cold, code 31
     - at least 0.10 V across the PMOS output
     -
   * - core current at a held code, 1.08 to 1.32 V
     - within 2%
     -
   * - core current at a held code, -40 and 105 C against 27 C
     - 0.83 and 1.19 at DC, about proportional to absolute temperature
     -
   * - swing at a code held from 27 C and 1.2 V, -40 to 105 C, 1.08 to 1.32 V
     - 430 mVpp or more, start-up within 50 ns, on tt, ss and ff
     - amplitude 400 mVpp, start-up 50 ns
   * - detector threshold at out
     - 430 to 500 mVpp over corners, crossings and mismatch
     - amplitude 400 mVpp at every vtune
   * - follower gain at 480 mVpp
     - at least 0.8
     -
   * - peak Vce at 1.32 V
     - 1.40 V
     - 1.5 V
   * - start-up to 90% from off
     - 30 ns
     - 50 ns
   * - supply pushing at mid vtune, static
     - 15 MHz/V
     - 40 MHz/V
   * - vfix change with vcc
     - under 0.05 V/V
     -
   * - whole macro at tt
     - 6 mA
     - 11 mA

Benches
-------

Benches are plain ngspice decks in ``benches/``, with the signoff configuration in
``signoff/samtrimvco.toml``. The whole-macro bench ``macro`` (``benches/macro.py``) trims the macro
as production does and then runs it on the codes that it holds, in two ngspice runs, because a
d_cosim instance cannot serve a second analysis in one session. The search run
(``macro_search.sp``) takes the corner's process, passives and mismatch sample at 27 C and 1.2 V.
It searches the low core and then the high core at vtune 0.1 V from the operating point, with the
logic in d_cosim, whose run drives the macro's en through a kit buffer, and the tester then
selects each core and reads its code, done and pass. The hold run (``macro_hold.sp``) is at the
corner's own temperature and supply and holds no logic. It drives the held codes onto
code4..code0 and the enable onto en through kit sg13g2_buf_2 buffers, and sel through 200 ohm.
Each core is started from off at vtune 0.1 V, and then again in a second transient at vtune 1.1 V,
from an operating point with both cores off, so the varactor gates start settled at the port. A
start-up is read 100 to 115 ns after the enable, for its frequency, swing, peak vce and supply current, and
its t90 is the time from the rise of the macro's en to 90% of the swing read there. The kit draws
mismatch in the order of the instances, so both decks place the macro and its load first, and a
sample keeps one draw in both runs.

A nominal run at the corner's own supply also starts each core from off at vtune 0.1 V at every
crossing of -40 and 105 C with 1.08 and 1.32 V other than the corner's own, with the corner's
process and passives, and reads it 135 to 150 ns after the enable. These start-ups give
held_amp_min_mvpp, held_t90_max_ns and held_vce_peak_v, the last at 1.32 V alone, and a line for
each crossing and core. The 1.32 V runs of the vce_peak row and the mismatch samples leave them
out. signoff runs the vce_peak row's 1.32 V in a folder named after the corner and that supply,
which at fast_hot is the nominal run again, and the bench starts crossings only in a folder named
after the corner alone.

``benches/post/vco_measure.py`` takes the held codes, done and pass from the search run's
read-out and the swing at the held code and one below it from the search's own trials, each in
the 10 ns that end 1 ns before the trial's last period, and
checks that the hold run drives the same codes. It prints both codes and those swings,
cores_trimmed, the band edges, overlap_mhz, t90_max_ns and each start-up's t90, amp_min_mvpp,
vce_peak_v, idd_ma and the CPU time summed over both runs. The decks run with the trapezoidal
rule, the hold run at reltol 1e-3 with a time-step ceiling of 9 ps, because the kit's RF varactor
model halves the time step at the global 1e-4. The search reads swings alone and runs at 2e-3
with an 18 ps ceiling, which at slow_cold read each trial within 0.16% of 1e-4 with 9 ps. A trial
whose swing sits on the threshold clears under some settings and not others. The slow_cold high
core's trial at code 27 is one (500.1 to 500.5 mVpp from 1e-4 to 3e-3 and from 4.5 to 18 ps), so
that corner holds 28 or 29.

The bench ``pushing`` holds each core at the code that the macro bench holds at that corner, at
vtune 0.6 V in runs of their own, at the corner's supply and 60 mV from it within 1.08 to 1.32 V,
each from its own operating point, with the time step held under 1.5 ps, and a null run on the
high core at one supply with the enable moved by 137 ps. It fails under 400 mVpp.
``phase_noise`` gives a Leeson estimate for each core at vtune 0.6 V and at the code that the
macro bench holds at the corner, from the loaded Q and the noise factor from .noise. The held codes
are a table in the deck, looked up by the corner's temperature and supply, and the table must be
renewed whenever the cores change. A corner that is not in the table stops the run, so that its
row has no figure. The loaded Q is read on the running core, 185 to 200 ns after its enable, as
the energy stored in the three coils at the fundamental over the power that the core device
delivers at the fundamental, and that power is also the signal power of the estimate. The same
reckoning applied to the coils' own loss gives their Q at the running frequency (10 at 2.8 GHz),
which is the ceiling. A loaded Q under 2 or over that ceiling is taken as a failed estimate, and
the bench then prints 0 dBc/Hz, which fails the row. The tank is not measured idle, because with
the core device off the divider ties the collector to the emitter return, and the collector then
shows no resonance sharper than a Q of about 1.

``current`` holds each core at its code held at tt, at vtune 0.1 and 1.1 V, and gives the
supply current of every block averaged from 400 to 450 ns, when the core's base and hold node have
settled after the enable at 5 ns. An operating point would show the core at its DC bias, without
the rise in average current that the swing brings. Each block's share is read from the terminal currents of its devices
on the supply, and each core's from the voltage across its collector choke's series resistance
plus the base current through its pass device. The replica's share is its output pairs less the
base currents, and the DAC's is the current through the replica's diode pair. The follower's
base current comes through band_switch, so it is counted there. The kit buffers that stand for the
logic's outputs are counted as the logic. The bench prints the sum against the supply source's
current, which must agree within 1%.

``edge_settle`` starts the low core from off at its code held at tt and vtune 1.1 V, and reads its
frequency 50 to 65 ns after the enable and again from 705 ns. The start-up pulls the varactor gate
below vtune, and the gate recovers over a few hundred ns, so a read soon after the enable sits
above the settled value by the difference printed here.

Parallel kit devices of one size (the RF varactor cells, the DAC's units and shields of a bit,
the replica's output pairs) are one instance with m. ngspice then evaluates each group once, and
the kit scales its mismatch as the sum of that many devices. The project's own subcircuits are
never given m.

Block benches for the cores, the varactor, the DAC with the replica and the band switch, the
detector with the comparator, ef_buffer, ref_bias and the logic's cosimulation sit beside them as
make targets. ``make crossings BENCH=NAME`` runs one bench at the crossings listed in
``crossings/crossings.toml``.

Layout
------

band_switch, bias_dac and both cores are drawn by KLayout scripts in ``layout/`` from the kit's
PCells, with every port labelled on metal at the cell edge. band_switch places its steering pair
side by side in one orientation. bias_dac is a common-centroid array of unit devices with dummies
round it and the reference units inside. Both cores come from one script with a table of their
differences (varactor count, coil-side block, gate resistor). Each core holds a bottom row with
the divider, the four npn13G2 devices and the emitter return, the base-side block and the base
bypass, and a top row with the coil-side block, the RF varactor cells in four columns with their
bias resistors, and the hold capacitor. The coil and choke ports are on TopMetal2 at the left and
bottom edges. MIM capacitors above the kit's largest single device are drawn as equal units on
one plate.

Fixed capacitance on the varactor gate compresses the tuning range, so the gate is wired for
the least of it. The RF varactor cells are drawn without the PCell's Metal1 gate ring, and each
cell's gate poly is strapped at both ends through a via column to Metal4. The source and drain
plate on Metal3 stays 1 um clear of the gate pads. The coil-side block keeps its Metal5 bottom
plate on the gate, because the same plate on the coil node loads the tank as much.

Extraction is capacitance only. Magic writes one instance for every finger of a drawn device,
so the build (``make merged``, ``layout/merge_devices.py``) rewrites each drawn cell's netlist
before it is simulated. Identical MOS devices on the same nets with the same parameters become
one instance with m, with a flipped finger's drain and source taken in name order. Dummies whose
terminals all sit on one net are dropped. The RF varactor's fingers are grouped back into the
drawn RF cells, with the finger count that the schematic gives, because the kit's RF model adds
a fixed gate resistance for each instance and a netlist of single fingers would carry a quarter
of the drawn cell's gate resistance. The junction areas and perimeters of a group are summed as
the kit's model reads them (Magic puts a net's whole area on its first finger and leaves the
others at zero, which the model then fills in) and shared equally among the cells. Every
capacitor, resistor and npn13G2 is kept as Magic writes it, and takes the schematic's instance
name where the schematic has exactly as many devices of that kind on those nets, so that benches
can probe it by that name. The merged netlists in
``build/merged/`` are what the cells' own configurations sign off through their ``extracted``
keys.

On the low core's core_edge bench at tt (run of the fourth cut's drawn core), Magic's own
netlist gives 2447.2 MHz, 1519.7 mVpp and 9.31 mA in 66.6 s. The merged netlist with one
varactor instance a finger gives 2453.5 MHz, 1530.9 mVpp and 9.26 mA, the difference coming from
the junction area that Magic places on one finger now being shared, and the merged netlist with
one instance a drawn cell gives 2471.1 MHz, 1498.1 mVpp and 9.25 mA, each in about 5 s.

Each drawn cell has a configuration of its own with one row on a short bench, simulated from
its merged extracted netlist. The cores' bench, ``core_edge``, places the core with ideal coils
in the macro's own bias and output path (ref_bias, bias_dac, replica, band_switch, ef_buffer and
the detector, from their schematics) at a fixed code near the one held at tt, so that it runs at
the current and swing of a trimmed core. The macro configuration gives all four drawn cells
their layout and merged netlist, so the macro, pushing and phase-noise benches and the crossing
runs simulate them extracted, and ``-D cores=merged_finger`` runs the cores with the varactor one
instance a finger.
