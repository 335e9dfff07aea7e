Design failures
===============

Each note gives a failure met while the first cut was designed, its cause and the fix taken.
All of them were seen in schematic runs of block benches or of the core alone.

Current runaway with 0.6 of the swing on the emitter
   With C1/(C1+C2) near 0.6 the core current rose from 1.3 mA to 6 mA once the oscillation
   built, and only collector clamping held the amplitude. The emitter swing exceeded the DC drop
   across the emitter return, so the junction rectified. C1/(C1+C2) is now 0.4 with about
   114 ohm of return, and the amplitude follows the code.

Small emitter return
   An emitter return of 44 ohm (rppd w=8u) ran away to a 1.28 Vpp clamp, whatever the divider
   ratio. A return of 68 ohm was smooth but raised the amplitude 2 to 3 times from vtune 1.1 to
   0.1 V. The return stays near 114 ohm, which costs base headroom at slow_cold. A current
   source behind the emitter choke would remove this trade-off, but the specification returns
   the emitter to ground through the choke with no tail device.

NMOS varactor loss
   An inversion-mode NMOS varactor coupled its gate to the grounded substrate in depletion and
   cut the tank's parallel resistance four times at the top of the band. The varactor is a PMOS
   in its own well.

vfix too low
   With vfix at 0.80 V the PMOS varactor entered accumulation at the top of vtune and the tuning
   curve turned over. vfix is raised to 0.86 V at tt, the highest level at which its slope
   against vcc stays under 0.05 V/V at slow_cold.

Tuning block returned to ground
   With the base-side block of the tuning branch returned to ground instead of the base, the
   band fell to 2.2 to 2.7 GHz, the varactor swung through its whole C-V curve at large
   amplitude and a parasitic mode near 880 MHz appeared with the choke. The block returns to
   the base.

Schottky diode in the detector
   The first detector used the kit's Schottky diode, which is not among the devices the plan
   allows. An npn13G2 with base and collector tied as the diode loaded the coupled node with its
   collector-substrate capacitance, so the peak node moved 2 mV for 560 mVpp. The diode is now
   the base-emitter junction of an npn13G2 with its collector on vcc, and the peak node moves
   about 140 mV.

Idle follower oscillation
   In the ef_buffer bench, with the high follower selected and its collector node on a bare
   choke, the follower oscillated near 3.9 GHz. The macro always has the idle core on that node,
   and the bench now terminates it the same way. The follower's stability with its core still
   starting has not been checked separately.

Bias still settling during the trim
   The first macro runs stepped iref on at 1 ns and began the trim at 60 ns. The vfix mirror's
   gates hold about 0.3 nF and settle from 10 uA, so vfix needs about 5 us and the detector
   taps about 1 us (ref_bias bench at tt). During the trim both detector taps sat near
   -40 mV, the comparator read noise, and the low core held code 1 with pass high and no
   oscillation. iref is a bench reference that runs before the macro is powered, so the
   benches now start with iref settled, and the ref_bias bench prints the settling time after
   iref steps on.

Tuning curve turns over below the top of vtune
   With vfix at 0.86 V the varactor's well sits only 0.24 V under the gate at vtune 1.1 V, and
   the PMOS varactor rises into accumulation above about vtune 0.7 V. In the macro at tt the low
   core runs at 2811 MHz at vtune 1.1 V and 2853 MHz near 0.7 V, and the high core at 3065 and
   3111 MHz. The smallest swing is then near 0.7 V, not at the trim point, and the high core
   gives 389 mVpp there after a trim that cleared the threshold at 1.1 V (macro, tt, schematic,
   with vtune not yet settled at the middle points). The fix needs vfix about 0.15 V higher or a
   varactor bias that does not come from vcc, which is a change to the plan and is not yet
   made.

Detector offset under mismatch
   With detp tapped at 0.40 of the signal peak, an offset of a few millivolts at the
   comparator moves the threshold at out by tens of mVpp. Over ten mismatch samples of the
   detector bench at tt, eight tripped between 405 and 496 mVpp against 411 mVpp nominal, and
   two gave no trip inside the bench's ramp. In the macro the same spread trims some samples
   below 400 mVpp and leaves others on code 31 with pass low. An attempt to compare the signal
   tap with the untapped replica peak node failed, because the follower rectified the
   comparator's kickback and raised the replica node from about 0.12 to 0.17 V. The detector
   needs a smaller offset referred to out, from a larger signal at the comparator or a
   comparator with offset storage, and is listed as open.

Longer vtune points in the macro bench
   vtune settles at the pin over about 100 ns after each step, because the gate-side block
   couples the step into the base, which recovers slowly. A schedule with 60 ns a point stopped
   at 2.07 us in both tt runs, with a time step too small in the high follower when the high
   core was disabled at vtune 0.1 V. The bench keeps 30 ns a point and reads the middle points
   at about 0.93, 0.71, 0.48 and 0.24 V, and this is on the pending list.

Pushing bench schedule
   The held-code run of the pushing bench first placed its second window across the moment the
   core is disabled, and vco_measure.py stopped on fewer than 50 periods. The core now stays on
   until 5 ns after the window. The run then gave 2188 MHz/V at tt, but the frequency drifts by
   47 MHz before the supply step and by 100 MHz after it while the base and the varactor bias
   settle, so the figure measures the settling as much as the supply. The run needs several
   hundred nanoseconds a core, and the row is open.

Changed plan
------------

The notes below were met while the changed plan was built: the NMOS varactor, the bias path
without the DAC enable, the new vfix source and follower sink, and the benches that follow them.
Each was seen in schematic runs of block benches or trial decks.

Plain PMOS replica mirror against the supply
   With plain PMOS devices of 0.5 to 2 um length the replica current moved 2.5 to 5% over 1.08
   to 1.32 V, worst at slow_cold where the output sits 0.15 V from the rail. Each mirror device
   is now a self-cascode pair (a short device at the supply under a long one on the same gate),
   which brings the core current's change over the supply to 1.2 to 1.6% (dac bench with a
   stand-in of the 40-emitter core).

DAC unit output resistance
   A 2/2 um unit under a series switch whose gate follows vcc moved idac by 5.7% over the
   supply range. A 32/1 um shield on the same gate as each unit brought it to 0.4 to 0.5%.

Bit switch above the shields
   With the series switch above the shields, the idle branches' drains fell to ground and a code
   step from 15 to 16 kicked the iref node by 224 mV. The switch now sits between each unit and
   its shield, and the kick is about 20 mV. Filtering the shield gates from iref removed the
   kick but let the shield gate drift after it, so that was not kept.

Bias settles slower than a trial
   After a code step the core current settles to 1% in 80 to 107 ns over the corners (dac bench,
   code 15 to 16), against a trial of 80 ns at WAIT_CYCLES 6. About 9800 um2 of PMOS gate in the
   replica mirror is driven from the DAC's 68 uA. Mirror devices of 0.35 um instead of 0.5 um
   halve that gate, and the same step then settles in 71.5 ns at tt (dac bench). Devices of
   0.25 um settled no faster, which points at the DAC's own iref node, and moved the core current
   by 2.6% over the supply range.

Bias path off at the first trial
   The search started from code 0, where the replica mirror carries no current, so the first
   trials slewed about 130 pF of gate from vcc. In a macro run at tt the core drew nothing through
   the trials at codes 16 and 24 and only reached its current at code 28, about 200 ns into the
   search, so the first decisions were made on an unbiased core. Both codes now reset to 16, the
   first trial's code, and the bias path sits there from the operating point. A bleed of 1 uA at
   the mirror's input helped less and cost 0.35% of supply sensitivity, so it was removed.

Wide follower sink loads out
   A 260 um NMOS sink under the follower added about 160 fF at out and cut the gain at tt to
   0.66. A 50 um sink gives 0.83.

Second follower device
   Two Nx=10 devices in each follower raised out at slow_cold by only 11 mV and lost base
   coupling, so each follower keeps one device.

Leakage figure measured a running core
   With the real band_switch, selecting the high follower also turns on the high core, so the
   first leakage figure (426 mVpp) was that core's oscillation. Leakage is now read with en low,
   15 to 22 mVpp over the corners and crossings.

Sine on out understates the trip
   The detector trips at 504 mVpp for a sine on out at tt, at 518 mVpp for a sine through the
   follower, and at 426 to 454 mVpp with a running core, because a positive-peak detector sees
   the waveform's asymmetry. The detector bench now drives the follower's collector and also
   runs a core at fixed codes.

Comparator offset under mismatch
   Over ten mismatch samples at tt the follower-driven trip spreads from 431 to 542 mVpp
   against 496 nominal, while the detector alone spans 466 to 494. The comparator adds about
   25 mVpp of sigma at out. A comparator with a 16 um2 input pair, larger latch devices and
   0.4 pF taps gave 453 to 561 mVpp and was not kept. The window is open.

Follower gain at low supply
   With the follower base at vcc and about 180 fF on out at 2.8 GHz, the gain at 480 mVpp is
   0.71 at slow_cold and 0.72 to 0.79 at the 1.08 V crossings. The bottom of the swing clips
   near 0.02 V and the top is held by Vbe at the peak current. A wider sink, 1.0 to 1.6 mA of
   sink current and 20 emitters a follower each left slow_cold at or under 0.71. The row is
   open.

Control-block values in ngspice
   signoff does not substitute {vdd} inside .control, vectors made with let are lost when a
   later transient opens a new plot, and a < inside let is read as a redirection. Benches keep
   values in set variables and use lt.

Macro time step at high codes
   In the macro at tt, the time step shrinks about six times once the search tries codes near
   the top of the range, where the core's swing clips. A run of the whole schedule then takes
   several times the CPU time of its first 300 ns.

Macro run does not finish
   With the cores as built, the whole-macro bench did not finish in 60 minutes of wall time
   (about 50 CPU-minutes) at tt, slow_cold, fast_hot or their 1.32 V cases. The kit's RF variant
   of sg13_lv_nmos is a non-quasi-static PSP model, and 50 instances of it dominated each time
   point. Over the first 555 ns at tt, one instance with m in each core halved the CPU time, and
   reltol 1e-3 in the macro deck halved the time points again (437 against 1600 or more CPU-s),
   moving the held code's frequency by 0.07% and its swing by 0.2%. The DAC's units and the
   replica's outputs were grouped the same way. A whole run now takes 960 to 1050 CPU-s, three
   times the plan's 6 CPU-minutes, and the bench's limit is 30 minutes.

Emitter return against the DAC's range
   With about 30 ohm of emitter return and a replica that copies 12 ohm, code 31 gave the core
   only 4.9 mA at vtune 0.1 V at tt, the low core first oscillated at code 24 (381 mVpp) and the
   search held code 29 to 31 (core bench and macro runs at tt). At 12 ohm the current ran away to
   about 10 mA once the core oscillated, with about 800 mVpp at every code from 12 up. At 20 ohm
   slow_cold holds codes 25 and 28 with 471 and 513 mVpp, but tt and fast_hot hold code 17 with
   600 and 870 mVpp, and at fast_hot that swing takes vce to 1.60 V. The core's current doubles
   once it oscillates (2.7 to 4.8 mA at code 16 at tt, onset bench), because the emitter drop
   that holds the average current is of the order of the emitter's own swing. The crossings show
   how little margin 20 ohm leaves: with bcs passives every oscillating core runs at 8 to 10 mA
   and 710 to 860 mVpp whatever the code, and with wcs passives at 105 C neither core oscillates
   at codes 19 and 20 (core bench). A current source behind the emitter choke would remove the
   trade-off, but the specification returns the emitter to ground with no tail device, so the
   levers left are the divider ratio and the return inside the plan's 0.06 to 0.10 V.

First trial shorter than the start near onset
   The macro's searches read the low core's code 16 as silent at tt and fast_hot and so kept the
   MSB, which put its held code at 17. Started from off at fixed codes at vtune 0.1 V (onset bench
   at tt), the low core settles at 414, 493, 549, 591 and 628 mVpp at codes 14 to 18, and code 14
   reads 305 mVpp 95 ns after enable and still grows. Code 16 oscillates, but the first trial
   compares it 60 to 70 ns after enable, before its start from off is complete. With the macro's
   step ceiling at 9 ps (see below) the low core's trial at 16 still reads 6.7 mVpp at tt and
   0.2 mVpp at fast_hot, while the high core at fast_hot now clears 16 and holds 15. A settle
   trial at code 16 was proposed and reviewed, and is not taken (see the design review).

dac bench emitter choke
   The dac bench gave each core a 12 nH emitter choke of 21 ohm, against the top level's 1.5 nH
   of 2.6 ohm, so its core currents read low. The bench now uses the top level's choke.

Phase-noise bench on the new cores
   At code 16 the low core had not settled into oscillation within 200 ns at tt, so the deck's
   frequency measure failed. The bench now runs at code 31. Vectors made with let before an ac
   run were lost when the ac plot opened, so the frequency range is kept in set variables. A
   second noise run for the tuning port did not converge at its operating point, which the first
   noise run reached only through gmin stepping, so the tuning port's noise is left out of the
   estimate for now.

Metal3 spacing in band_switch
   0.40 um via pads on neighbouring 0.6 um-pitch tracks at the same x left 0.20 um of space
   (M3.b). Pads on a track are now drawn along the track at its width.

Contacts off the grid
   Contact rows centred on a strip fell off the 5 nm grid (cont_drw_Offgrid). The row start is
   now snapped to 5 nm.

Wire loads against LVS
   LVS refused the schematics of the drawn cells because their ideal wire capacitors cannot be
   drawn. The drawn cells lost their wire estimates, which extraction replaces.

Metal3 spacing in bias_dac
   Array tracks running out to their collector columns met the main channel's tracks, whose grid
   was 0.2 um off. The main channel now shares the array's 0.6 um track grid, and the script
   asserts that an overlapping main track is the same net or starts right of every collector.

Extracted cells cost CPU time
   Magic's netlist holds one device per finger. With 4 um fingers on the steering pair and 1 um
   fingers on the bit switches, the extracted cells raised a macro run's CPU time by 71%. Wider
   fingers of the same total width (steering pair on-resistance 47.5 against 46.9 ohm at tt)
   bring it to 45%.

MIM capacitors above the kit's largest
   The coil-side block of the low core and the hold capacitor exceed the kit's 5625 um2 for one
   MIM (MIM.g). They are drawn as equal parallel units on one Metal5 plate, which LVS accepts
   against the one schematic instance.

Via ends on the base strip
   Vias placed 0.01 um from every edge of the 0.22 um Metal2 base strip broke the end rules
   M2.c1, M3.c1 and V2.c1 at the strip's ends. The margin is now 0.06 um along the strip.

Core bench window and bias
   The drawn cores' bench first read its frequency over 30 to 40 ns, before it had settled (2488
   against 2413 MHz), and at 0.6 mA of bias the low core read 2604 MHz at fast_hot. The bias is
   0.4 mA into the replica, about 0.1 mA an emitter in the core, and the window is 65 to 80 ns.

Extracted RF varactor cells
   Magic writes one RF instance for each finger of the drawn varactor, and each instance carries
   the model's fixed gate resistance, so the extracted core has a quarter of the schematic's gate
   resistance. Together with about 170 fF of gate to source-drain wiring, this puts the extracted
   high core 4.8 to 5.7% below its schematic (3028 MHz at slow_cold, core_edge bench) and doubles
   its swing at a fixed bias.

Step ceiling in the macro bench
   The macro deck ran at reltol 1e-3 with a 20 ps ceiling on the time step. While a core is just
   starting its truncation error is small, so the step grows to the ceiling, and at 20 ps gear
   damps a 2.8 GHz oscillation by about 0.15 per ns, about half the growth rate of a core a few
   codes above onset. The onset bench's code 17 at tt, run to 120 ns at reltol 1e-3, reached
   330 mVpp near 60 ns after enable with the 20 ps ceiling and near 45 ns with 10 ps, the same as
   at reltol 1e-4. Its settled swing did not change (592 mVpp). The same ceiling read code 14 as
   silent 95 ns after enable. The macro's start-ups and its search near onset were therefore
   slowed by the integration and not by the core alone. The ceiling is now 9 ps, because 8 ps
   lands on the clock's breakpoint at 70 ns and stops on a time step too small. At 9 ps the
   macro at tt starts its cores at their held codes in 47.1 and 48.8 ns (56.3 and 64.5 ns at
   20 ps), and its ten mismatch samples read 487.7 to 533.3 mVpp at the end of the start-up,
   where six had read under 400 mVpp. A run takes 740 to 955 CPU-s, no more than at 20 ps.

Divider ratio of 0.4
   The onset bench's fixed-code points were run on copies of the cells with C1/(C1+C2) at 0.4
   (C1 44.06 um and C2 53.97 um square, the same series capacitance as 0.3), outside the project,
   on the low core at tt, slow_cold and fast_hot and on the high core at tt and fast_hot. The
   collector-emitter swing falls with the ratio, so the peak vce at vtune 1.1 V drops from 1.604
   to 1.432 V on the low core at fast_hot (1.32 V) and from 1.39 to 1.24 V at tt (1.2 V). At tt the
   swing now follows the code at vtune 1.1 V (655 to 731 mVpp over codes 15 to 18, where 0.3 stays
   near 798 mVpp), and code 16 reaches 402 mVpp 45 to 50 ns after enable against 68 mVpp at 0.3.
   At slow_cold code 31 still gives 546 mVpp. Both bands move up, the low core by 95 to 100 MHz at
   fast_hot (2728 MHz at code 15 and vtune 1.1 V against 2633) and the high core by 40 to 90 MHz,
   so the sub-bands must be placed again before the ratio can be taken. At fast_hot the onset
   stays hard (840 mVpp at every code). The ratio was taken later, together with the rsil return
   below, and the tank coils moved to 5.35 and 4.05 nH to place the sub-bands again.

Benches on the DAC's old enable pin
   The detector and ef_buffer benches still passed en to bias_dac after the DAC lost its enable,
   so ngspice stopped on the instance and neither bench ran. Neither has a row in the signoff
   configuration, so CI did not show it. Both benches now use the DAC's present pins, and their
   crossing figures were taken again.

Detector bench on the clock's breakpoint
   At the three ss crossings at 1.08 V the detector bench stopped at 75 ns on a time step too
   small, because its step ceilings of 10 and 8 ps landed on the clock's breakpoint there. Both
   of its runs now use a 9 ps ceiling.

rppd emitter return at fast_hot
   The rppd return reads 0.86 times its slow_cold value at fast_hot, and there the low core ran
   away to about 870 mVpp at every code that oscillated, with 9.3 mA in the core (fixed-code
   starts from off at vtune 0.1 V on copies of the cells). An rsil return of the same 19.3 ohm at
   slow_cold reads 22.9 ohm at fast_hot, and the same starts then gave 505 mVpp at code 17 and
   734 mVpp at code 21, with code 13 silent, while slow_cold kept its held codes. The return is
   rsil. With bcs passives at -40 C rsil reads 0.68 times its nominal value, and there the low core
   still runs at about 700 mVpp from code 12 up at 1.08 V and 810 mVpp at 1.32 V (crossings).

Starts near onset against the search
   With the rsil return the low core's code 16 no longer started inside the first trial at tt,
   and the second trial, at code 24, read under the threshold while the bias path still settled
   from the step of eight codes, so the search held 25 with 615 mVpp and the macro drew 11.8 mA
   at tt. At fast_hot the held code started from off in 52.7 ns, because a trial that ran on from
   the one before could clear a code that starts slowly from off. Each trial now starts its core
   from off, the code is applied while the core is off, and the comparison falls 50 ns after the
   enable and 80 ns after the code (trials of 100 ns, three periods off). With four periods off,
   40 ns from enable to comparison, the detector lagged the swing, the search held the cores at
   23 and 26 at tt with 577 and 548 mVpp, and the macro drew 11.3 mA there.

Confirmation at the lowest clearing code
   With trials that start from off, the high core at fast_hot cleared code 21 in the fifth trial
   (443 mVpp 40 ns after enable) and missed it in the confirmation (335 mVpp), so pass stayed low.
   A start from off crosses the threshold close to the comparison at the lowest clearing code,
   and the slow nodes of the varactor bias keep some of the earlier trials. The logic now
   confirms and holds one code above the lowest that cleared.

Followers switched with every trial
   en_low and en_high followed en, so once run turned the core off in every trial the selected
   follower switched too, and out stepped at each enable. At slow_cold the search then held the
   high core at 25 with 413 mVpp, against 30 and 464 mVpp when the core ran through the search.
   en_low and en_high now follow sel alone, so the selected follower and the detector stay biased
   through the off time, and the same search then held the high core at 30 with 473 mVpp (trials
   of 100 ns, four periods off). The held codes point to the step at out lifting the detector's
   peak node at each enable, and without the step the detector lags a start from off. The detector
   nodes were not probed.

Gate wiring capacitance in the drawn cores
   On extraction the low core's varactor gate carried 275 fF to ground and 156 fF to the source and
   drain node, and the high core's 213 and 170 fF, which lowered the top of each band far more than
   its bottom. About 135 fF of the low core's share to ground, and 60 fF of the high core's, is the
   coil-side block's Metal5 bottom plate over the substrate. The rest came from the RF cells. Their
   Metal1 gate ring ran 0.36 um from the guard ring and 0.25 um from the outer source and drain
   strips, which gave about 2.8 fF a cell to ground and 3.3 fF a cell to the source and drain, and
   the gate pads, their Metal4 straps and the Metal3 source and drain plate added about 0.7 and
   1.2 fF a cell. The cells are now drawn without their gate ring, each gate poly is strapped at
   both ends, and the plate stays 1 um from the gate pads. The gate then carries 213 and 75 fF in
   the low core and 146 and 81 fF in the high core (Magic, merged netlists). On the core bench with
   the drawn cells extracted at tt and code 20 (runs core_tt_before and core_tt_after), the low
   core moved from 2741.8 to 2818.3 MHz at vtune 0.1 V and from 2439.6 to 2450.8 MHz at 1.1 V, the
   high core from 3143.1 to 3237.0 MHz and from 2751.3 to 2767.0 MHz, and the overlap of the bands
   from -9.5 to 51.4 MHz. With the new wiring the overlap reads 79.3 MHz at slow_cold and -2.2 MHz
   at fast_hot (core_slow_cold_after and core_fast_hot_after), so the tank coils must still place
   the bands. The swing at vtune 0.1 V fell from 715 to 625 mVpp on the low core and from 574 to
   476 mVpp on the high core, because less lossless capacitance is left to dilute the varactor's
   loss, so the search will hold higher codes. Turning the coil-side block so that its bottom plate
   sat on the coil node only moved the plate's capacitance there, and both cores' tops fell by 4 to
   9 MHz (core_edge bench at tt), so the plate stays on the gate. The tank coils were then moved to
   5.27 and 4.46 nH. On the core bench with the drawn cells extracted, at code 20 (runs
   core_tt_coil2, core_slow_cold_coil2 and core_fast_hot_coil2) the low core's bottom reads 2464.3,
   2402.4 and 2547.6 MHz at tt, slow_cold and fast_hot, the high core's top 3101.4, 3054.7 and
   3152.4 MHz, and the overlap 173.5, 199.3 and 122.0 MHz, so each budget holds by only 2 to 5 MHz
   at its worst corner. The band edges followed the coil as L to the power -0.35 to -0.45, not
   -0.5.

Band bottoms read low by the integration method
   The macro bench ran gear with a 9 ps step ceiling. At vtune 0.1 V the kit's RF varactor holds
   the step near 3 ps, but the start-ups at vtune 1.1 V run at the ceiling, where gear's second
   order reads a 2.44 GHz oscillation 0.62% low and damps it by 0.4% a period (trapezoidal rule:
   0.16% low, no damping). On the extracted macro at tt (fourth cut's drawn cells) the trapezoidal
   rule read the low core's bottom 2446.0 against 2437.0 MHz and the high core's 2761.7 against
   2749.5 MHz, with the tops within 1.3 MHz, the same codes and 628 against 793 CPU-seconds. On
   the schematic the overlap fell from 91.8 to 81.0 MHz (556 CPU-seconds). The macro bench now
   integrates with the trapezoidal rule. A run with trtol raised from 7 to 14 took the same
   416111 time points as the run without it.

Drawn cores
-----------

The notes below were met when the onset bench ran the macro with the four drawn cells on their
merged extracted netlists, with the varactor grouped into its drawn rf cells unless a note says
otherwise. The first four ran on the cores as drawn before the gate wiring changed (see the note
on the gate wiring capacitance), which then carried more fixed capacitance on the gate and gave
more swing at a given code.

Hard onset on the drawn cores
   With the 21.4 ohm return the drawn cores ran away once they oscillated. At tt the low core
   gave 529 mVpp at code 16 with 5.23 mA in the core against 2.74 mA silent, 680 mVpp at code 19
   with 7.45 mA against 3.18 mA, and 754 to 764 mVpp at every code from 22 to 31 with 9.2 to
   10.2 mA. At fast_hot it gave 831 mVpp at code 19 and 860 to 868 mVpp from code 22 up, with 8.3
   to 10.5 mA. The high core at tt rose from 537 to 740 mVpp over codes 19 to 31 with 5.5 to
   10.3 mA (onset bench, runs before_tt and before_fast_hot, every third code from 13). The
   silent currents are the schematic's, but the drawn rf cells lose less than the schematic's
   varactor, so the swing at a given current is larger. The emitter's peak swing, 0.4 of the
   collector's or about 0.17 V at 680 mVpp at out, is then twice the 0.08 V that the silent
   current drops across the return and the choke, and the base-emitter junction rectifies. The
   average current then rises with the swing by about the emitter's swing over the return, so
   the swing is held by limiting and not by the code, and the search finds the onset.

Longer return and lower divider ratio
   Copies of the merged low core were started from off at fixed codes in the macro without the
   idle core, detector and comparator, outside the project, which reads about 2% high at out.
   With 31.7 ohm of return at ratio 0.4 the swing followed the code at tt (425, 463, 495 and
   523 mVpp at codes 21 to 24, with the running current 1.4 to 1.5 times the silent one) and at
   fast_hot (597, 711 and 771 mVpp at codes 24, 28 and 31), but code 31 gave only 512 mVpp at
   slow_cold. With 42.0 ohm code 28 gave 430 mVpp at tt. Ratio 0.3 at the same series
   capacitance (C1 40.79 um and C2 62.31 um square) gives about 20% more swing at a given current:
   at 21.4 ohm it ran away at tt (698 mVpp at code 16 with 5.4 mA against 2.7 mA silent), at
   31.7 ohm fast_hot gave 734 to 895 mVpp over codes 24 to 31 with a peak vce of 1.45 V, and at
   37.9 ohm code 31 gave 497 mVpp at slow_cold. Ratio 0.35 (C1 42.33 um, C2 57.69 um) at 31.7 ohm
   gave 560 mVpp at code 31 at slow_cold and 607 and 685 mVpp at codes 22 and 24 at fast_hot.
   A lower ratio was not taken, because the move from 0.3 to 0.4 raised both bands by 40 to
   100 MHz at the same series capacitance, and the drawn high core keeps only 38 MHz over
   band_top at slow_cold. 26.6 ohm at ratio 0.4 gave 622 mVpp at code 31 at slow_cold and 514,
   658 and 729 mVpp at codes 19, 21 and 23 at fast_hot, and was taken.

Emitter return of 26.6 ohm
   The return is now rsil of l=36.7 um (23.9 ohm at slow_cold, 26.6 ohm at tt and 28.4 ohm at
   fast_hot) in both cores, with the divider ratio kept at 0.4. On the drawn cores the swing now
   follows the code at the three corners (onset bench, runs after_tt, after_slow_cold and
   after_fast_hot, amplitude at out 45 to 50 ns after enable). At tt the low core gives 489, 527,
   556 and 582 mVpp at codes 19 to 22 and 738 mVpp at code 31, with 4.3 to 8.5 mA running against
   2.8 to 4.2 mA silent, and the high core 482, 507, 528 and 548 mVpp at codes 23 to 26. At
   fast_hot the low core gives 510, 600 and 646 mVpp at codes 19 to 21 and 864 mVpp at code 31,
   and the high core 516, 558 and 592 mVpp at codes 22 to 24. At slow_cold the low core gives 468
   to 617 mVpp over codes 22 to 31, 3.4 to 4.0% a code. The running current is still 1.5 to 2.2
   times the silent one, so the swing rises by 3.4 to 9% a code near the threshold rather than
   in proportion to the current. The codes that start slowly from off (15 to 18 on the low core
   at tt) read 302 to 464 mVpp 100 ns after enable, below the threshold, so the search meets the
   threshold and not the onset. With the varactor one instance a finger the low core at tt gives
   509, 569, 605 and 636 mVpp at codes 17 to 20 (run finger_tt), still rising with the code.
   At fast_hot the swing at the held code sits close to 650 mVpp if the threshold lies at the top
   of its window.

High core's code 31 at slow_cold
   With the same 26.6 ohm return the drawn high core gave only 382 to 457 mVpp over codes 22 to
   27 at slow_cold, 13 to 17 mVpp a code, which points to about 510 mVpp at code 31 (run
   after_slow_cold, stopped at code 27 by the bench's time limit). A copy of the high core with
   24.0 ohm gave 572 mVpp at code 31 at slow_cold in the reduced macro, so the high core now has
   its own return of l=33 um (21.6 ohm at slow_cold, 25.6 ohm at fast_hot). At fast_hot it gives
   522, 593, 632, 663 and 692 mVpp at codes 20 to 24 with code 19 at 231 mVpp 50 ns after enable
   (runs high33_fast_hot), at tt 505 to 633 mVpp over codes 21 to 27 (run high33_tt), and at
   slow_cold 479 to 566 mVpp over codes 25 to 31, 2.4 to 3.3% a code (run high33_slow_cold). At
   1.32 V and vtune 1.1 V at tt, one code above the code that the search would hold, the peak vce
   reads 1.328 V on the low core at code 22 and 1.293 V on the high core at code 24, and both
   swings are within 1% of their 100 ns value 50 ns after enable (runs vce_tt_low and
   vce33_tt_high).

Drive at a held code falls with temperature
   A part is searched once, at 27 C and 1.2 V. With the core's return on rsil and the replica's
   on rppd, the core current at a held code fell when hot, because rsil's +3100 ppm/K added
   return to the core alone, and the transconductance at a given current fell as 1/T besides.
   The low and high cores at codes 21 and 24, held at tt, gave 295 and 286 mVpp with 90% of the
   swing after 103 and 94 ns at 105 C and 1.32 V on tt (run base_tt of an experiment deck that
   starts each core from off at fixed codes, drawn cells extracted), and at ss with wcs passives
   at 105 C the macro's own search held 31 and left the high core silent. The two returns are
   now swapped, the core's to rppd and the replica's to rsil, so the core current rises with
   temperature. At the same codes the cores gave 624 and 600 mVpp after 39.5 and 35.5 ns at
   105 C and 551 mVpp after 33.5 ns on the low core at -40 C, both at 1.32 V (run A_tt, the
   return as a copy of the merged cores). The DAC's full scale had been set at slow_cold, where
   the ss core is strongest, and not at the trim condition, so the replica's mirror went from
   1 to 6 to 1 to 7. With wcs passives on ss at code 31 the high core then gave 556 mVpp at 27 C
   and 1.2 V and 568 mVpp at 105 C and 1.08 V (run B_ssw).

Band bottom with bcs passives after the return swap
   With the core current rising with temperature, the low core at bcs passives runs at 8 to
   10 mA and 700 to 820 mVpp at code 19, and its swing pulls the varactor off its largest
   capacitance. At 5.27 nH its band bottom read 2616.2, 2615.3, 2604.8 and 2603.6 MHz at
   ss_cold_low_bcs, ss_hot_low_bcs, ff_hot_low_bcs and ff_cold_high_bcs (core_edge on the
   extracted core, make crossings-drawn). 5.37 nH gave 2599.3, 2598.3, 2588.2 and 2587.0 MHz and
   5.42 nH 2591.0, 2590.0, 2580.0 and 2578.8 MHz. The same swing at fast_hot, 700 to 860 mVpp,
   compresses both cores' tuning ranges, so the overlap there falls as the low coil grows. The
   macro at fast_hot gave a band bottom of 2594.5, 2586.0 and 2569.5 MHz and an overlap of 79.5,
   69.4 and 49.6 MHz with 5.27, 5.32 and 5.42 nH (runs fh_527, fh_532 and a signoff run of the
   macro configuration, drawn cells extracted). No coil meets the overlap's stretch of 80 MHz
   there with room under 2600 MHz, and the coil is 5.37 nH, which keeps the four bcs crossings
   under 2600 MHz. The high coil cannot take up the gap: a longer one lowers the high band's
   top, which reads 3038.6 MHz at slow_cold (clean-clone CI run on 877bed5) and 2995.3 MHz at
   ff_hot_low_wcs at code 21 (core_edge). The overlap's stretch waits on a smaller swing at the
   ff part's held code.

CI over its CPU time
   With the held crossings added, the clean-clone CI run on the extracted cells took 12445
   CPU-seconds, over the 3 CPU-hours that keep a 2-core run inside 2 hours. The macro bench's
   sixteen runs took 10510 of them. About 60% of a search's time points sat at the 9 ps step
   ceiling, mostly while both cores were off, a 400 ns wait with both cores off took about 40% of the
   hold run's, the trials kept their core on for 10 ns after the comparison was sampled, and the
   vce_peak row's fast_hot run at 1.32 V repeated the nominal run's crossings. The search trials
   now turn their core off on the sampling edge, the hold run starts the cores at vtune 1.1 V in
   a second transient from an operating point, crossings start only in the nominal run, and the
   search runs at reltol 2e-3 and an 18 ps ceiling. The high core's trial at code 27 at
   slow_cold sits on the threshold (500.1 to 500.5 mVpp over the numerical settings tried), so
   the change moved that corner's held code from 29 to 28 and its amplitude row from 414.7 to
   404.8 mVpp, which both codes meet. Without the 18 ps ceiling the CI run took 11670
   CPU-seconds (run on d865152). With it the run took 15744, on a machine that ran the
   unchanged pushing bench 1.61 times slower than for the run on 581f7b5, so the budget is
   still open.
