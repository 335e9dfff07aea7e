Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation.
The ten faults it found are kept below in the project's own words, with the fix taken and the
test or run that covers each. A figure marked "not yet run" has no run behind it.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A detector DC-coupled to out (0.2 to 0.4 V) never forward-biases an npn13G2 junction, so
       both comparator inputs sit at ground and the search decides on offset alone.
     - out is coupled through matched cap_cmim into a signal peak detector and an idle replica,
       both biased from one shared feed, with the base-emitter junction of an npn13G2 as the
       diode. The StrongARM has a PMOS input pair for inputs near 0.1 V.
     - detector bench at tt, slow_cold and fast_hot (threshold and levels in the README); macro
       at tt for cores_trimmed.
   * - R2
     - high
     - Trimming at mid vtune left the top of each band near 400 mVpp and the Vce budget over
       1.5 V.
     - The frequency rises with vtune and the trim runs at vtune 1.1 V. The threshold sits near
       440 mVpp at tt. C1/(C1+C2) is 0.4, which also lowers the emitter share of the swing.
     - macro, amplitude at five vtune points; peak Vce at 1.32 V is 1.16, 1.10 and 1.21 V at
       tt, slow_cold and fast_hot (signoff run in CI, schematic).
   * - R3
     - high
     - With the emitter at DC ground the average current grows with the oscillation until the
       collector clamps, so the code does not set the amplitude.
     - An rppd in series with each emitter choke gives about 114 ohm of return, and the replica
       carries twice that on half the emitters.
     - core bench over code at tt (amplitude rises smoothly with code); fast_hot at 1.32 V not
       yet run.
   * - R4
     - high
     - vfix hung from vcc through an NMOS sink and followed it volt for volt.
     - vfix is a PMOS mirror of iref into an rppd to ground, on its own weak-inversion mirror.
     - ref_bias bench, vfix slope 0.030, 0.048 and 0.030 V/V at tt, slow_cold and fast_hot
       over 1.08 to 1.32 V (schematic).
   * - R5
     - high
     - The switch that grounded an idle follower base saw the running collector swing, 1.56 to
       1.65 V at 1.32 V.
     - Follower bases are switched at the DC end of their rppd bias resistors.
     - ef_buffer bench, largest peak across any sg13_lv terminal pair 1.24, 1.21 and 1.35 V at
       tt, slow_cold and fast_hot (schematic).
   * - R6
     - high
     - A 25 to 32 pF base bypass charged from 0.5 mA takes 54 to 74 ns, so start-up misses
       50 ns.
     - A 4 nH coil halves the capacitors again, and the replica runs at half the core current.
     - macro, t90 of 34.6, 26.6 and 37.6 ns at tt, slow_cold and fast_hot (signoff run in CI,
       schematic).
   * - R7
     - high
     - At 0.75 mA an emitter the collector-base junction has no headroom at slow_cold.
     - Ten emitters run near 0.25 mA each at tt.
     - macro at slow_cold: both cores end on code 31 with pass low, which is case C1 below.
   * - R8
     - medium
     - A 20 mV supply step under trapezoidal integration reads as several MHz/V.
     - Pushing has its own deck without the logic, steps 60 mV within the supply range, and
       holds the time step under a period over 200.
     - pushing at tt gives 2188 MHz/V from a run that has not settled, and the row is open.
   * - R9
     - medium
     - Sixteen macro runs a landing at 10 CPU-minutes each exceed the CI aim.
     - macro prints its CPU time.
     - macro prints 12 to 17 CPU-minutes a run (signoff run in CI), which is case C7 below.
   * - R10
     - medium
     - cap_cmim moves 20% between bcs and wcs, not 10%.
     - The bands are to be placed again from the corner spread of the first cut.
     - macro at the three corners: the low core reaches 2384 to 2552 MHz and the high core
       3075 to 3160 MHz, so both band edges hold with the first-cut placement (signoff run in
       CI, schematic).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run
   * - Amplitude was checked only at the vtune ends, while the varactor's loss can peak between
       them and cut the swing by about a fifth.
     - high
     - The macro bench measures the held code at vtune 1.1, 0.85, 0.6, 0.35 and 0.1 V, and
       amp_min_mvpp is the lowest of them.
     - macro at tt: the weakest point is near vtune 0.7 V, 389 mVpp for the high core, from a
       turnover of the tuning curve rather than varactor loss. The amplitude row is open.
   * - One pass output served two separately trimmed cores, so a failed low core could read
       pass beside a passing high core.
     - high
     - The logic keeps code, done and pass for each core and drives all three from sel. A
       search or a load clears the done and pass of its own core.
     - logic testbench, fail then pass and pass then fail, in both core orders.

Review of the plan as first built
---------------------------------

The plan as built (4 nH coil, C1/(C1+C2) of 0.4, PMOS varactor, vfix from a PMOS mirror, replica
at half the core current, amplitude at five vtune points) was reviewed again in the same way,
with single-device runs on the kit's model cards. Its faults stand below. Where no fix is named,
the row is on the pending list.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - At slow_cold ten emitters at 2.5 mA need 0.88 V of Vbe and 0.26 V across the emitter
       return, so the base must sit at 1.14 V on a 1.08 V supply. With 0.1 V left to the mirror
       the core draws 1.14 mA and the search ends on 31 with pass low.
     - None yet. A lower divider capacitance or a switched emitter-return bank with the base
       near vcc are the candidates, and either changes the plan.
     - macro at slow_cold: both cores end on code 31 with 132 and 187 mVpp (signoff run in CI,
       schematic).
   * - C2
     - high
     - A simple PMOS mirror left vfix moving 0.17 to 0.65 V/V with vcc, which gives 68 to
       172 MHz/V of pushing at mid vtune. At fast_hot vfix near 0.85 V puts the varactor in
       accumulation at vtune 1.1 V.
     - vfix has its own weak-inversion mirror, 0.030 to 0.048 V/V over the supply range and
       0.066 V/V from 1.08 to 1.14 V at slow_cold. The accumulation case is open.
     - ref_bias bench at three corners; pushing not yet run.
   * - C3
     - high
     - The high core's top edge at tt has 2% of margin, and wcs capacitors with the cold HBT
       take it to 2.97 to 3.00 GHz at slow_cold.
     - None yet. The bands are to be placed from the measured corner spread.
     - macro at slow_cold: the high core reaches 3075 MHz, so this case did not hold in the
       macro (signoff run in CI, schematic).
   * - C4
     - medium
     - The replica and DAC budget of 1.2 mA cannot hold at a 2.5 mA core, and the whole macro
       is nearer 6 mA than 5 mA.
     - None yet. The budget is to be restated from the macro's current.
     - macro draws 6.2 mA at tt after trim (signoff run in CI, schematic).
   * - C5
     - medium
     - At slow_cold out rests near 0.2 to 0.3 V and the follower gain falls to 0.63 to 0.79.
     - None yet.
     - ef_buffer bench, gain 0.64 at slow_cold (schematic).
   * - C6
     - medium
     - A detector that droops too slowly reads "above" for every trial after a strong one.
     - The bleed discharges the peak node within about 16 ns of a drop from 560 to 400 mVpp.
     - detector bench, fall time at tt.
   * - C7
     - medium
     - The macro at a period over 100 and ten mismatch samples at every corner far exceed the
       CI aim, and the pushing steps wait on a 120 ns varactor bias settle.
     - None yet. macro prints its CPU time.
     - macro at tt.
   * - C8
     - low
     - Peak Vce at fast_hot is 1.26 to 1.32 V, not the 1.2 V budget.
     - None yet. The 1.5 V row still holds in this estimate.
     - macro at 1.32 V: 1.16, 1.10 and 1.21 V at tt, slow_cold and fast_hot (signoff run in
       CI, schematic).
   * - C9
     - medium
     - The 15% margin between the threshold and 400 mVpp must cover a mid-band dip of unknown
       size. The kit's varactor shows a Q above 5000 at 2.8 GHz, so the dip cannot come from
       varactor loss alone.
     - amp_min_mvpp takes the lowest of the five vtune points.
     - macro at tt: the lowest point is near vtune 0.7 V, where the tuning curve peaks, and
       the high core gives 389 mVpp there. The amplitude row is open.

Review of the first cut
-----------------------

The first cut was read as a netlist and run block by block at tt, with single devices at the
three corners and short benches at crossings. The plan was changed for each fault below, and no
requirement was eased. The figures in the last column are from the schematic, from the block
bench and corner named, or from the macro run named.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - high
     - The PMOS varactor with source, drain and well at vfix reaches its smallest capacitance at
       a gate voltage of 0.60 to 0.84 V and rises again toward 1.1 V, so the tuning curve turns
       over near vtune 0.7 V and the weakest swing sits mid-band.
     - An inversion-mode sg13_lv_nmos with its bulk on the grounded substrate, source and drain
       at vfix (0.2 V) on the base side, gate at vtune on the coil side. It cannot accumulate
       for vtune 0.1 to 1.1 V, so the frequency falls monotonically with vtune and the trim runs
       at vtune 0.1 V.
     - varactor bench at the three corners, C against vtune in both model variants; core bench
       over vtune; macro band edges (see README).
   * - D2
     - high
     - At 0.25 mA an emitter with 0.26 V of emitter return the base needs 1.14 V at slow_cold,
       and the replica mirror already loses control of the code at tt (ratio 4.1 at code 1,
       2.1 at code 31).
     - 40 emitters near 0.1 mA each, a self-cascode PMOS replica mirror (1 to 6) with at least
       0.10 V at code 31 at slow_cold, and a core current within 2% over the supply range at a
       held code.
     - dac bench with a stand-in of the 40-emitter core: headroom at code 31 0.287, 0.102 and
       0.491 V at tt, slow_cold and fast_hot, core current change at code 15 over 1.08 to
       1.32 V 1.30, 1.61 and 1.19%, smallest code step 267, 236 and 263 uA. The cores as built
       carry about 30 ohm of emitter return, more than the 12 ohm that the replica copies, which
       is open (see the pending list).
   * - D3
     - high
     - The coil-side block coupled the coil node at vcc onto the varactor well, which returned to
       vfix through 10 kohm while vfix rested on 92 kohm, so the varactor bias followed about
       0.9 of a supply move above 25 kHz.
     - No varactor terminal shares a DC node with vcc. The source and drain node sits at a
       ground-referenced vfix from a 200 uA PMOS mirror into 1 kohm with 40 pF of bypass, and
       is held by capacitance to ground in each core.
     - ref_bias bench loaded by both cores: vfix 0.200, 0.216 and 0.183 V and slope 0.008,
       0.012 and 0.008 V/V at tt, slow_cold and fast_hot; pushing bench.
   * - D4
     - high
     - The detector threshold moved by more than 100 mVpp between -40 and 105 C, so the trim
       could hold an amplitude under 400 mVpp at cold.
     - The idle replica's base sits a fraction of a Vbe above the signal base and the signal
       device runs at 2.2 times the replica's current, so the offset tracks the peak
       detector's VT-dependent loss like a scaled bandgap, from resistor ratios alone.
     - detector bench, follower-driven trip 496, 455 and 499 mVpp at tt, slow_cold and
       fast_hot and 465 to 527 mVpp over the crossings. The supply dependence at cold (455 at
       1.08 V, 505 to 527 at 1.32 V) and the comparator's mismatch spread (431 to 542 mVpp over
       ten samples) leave the window open.
   * - D5
     - medium
     - Start-up was measured after 30 ns off and against an amplitude read while the gate
       network still settled.
     - The first trial of each search is the start-up at vtune 0.1 V from the operating point.
       The start-up at vtune 1.1 V follows an off time of several hundred nanoseconds, after the
       tuning port has settled, and its final amplitude is read at the end of the start-up.
     - macro t90_max_ns and t90 of each core at each vtune end.
   * - D6
     - medium
     - The pushing bench stepped the supply within a run whose frequency still drifted by 47 to
       100 MHz.
     - Two runs that differ only in vcc, 60 mV apart, each from its own operating point, with
       the same window and time step, and a null run at one supply.
     - pushing bench, null run below 2 MHz/V.
   * - D7
     - medium
     - A macro run took 12 to 17 CPU-minutes and CI 44 minutes of wall time.
     - The macro searches both cores at vtune 0.1 V first, lets the tuning port settle once with
       both cores off, and reads the vtune 1.1 V point at the end of each start-up.
     - macro cpu_s; wall time of the clean-clone CI run in the README.
   * - D8
     - medium
     - Block benches stood ideal sources in for their neighbours.
     - The ef_buffer bench runs on the real band_switch and bias path, the ref_bias bench on
       both cores' varactor networks, and the detector bench through the follower from a
       driven collector and from a core at fixed codes.
     - ef_buffer, ref_bias and detector benches.
   * - D9
     - medium
     - The kit's default MOS model gives the varactor no loss, and the phase-noise estimate was
       taken at a fixed code.
     - Every bench simulates the varactor in the kit's RF variant, split into instances as
       drawn. The varactor bench prints C and Q in both variants. The phase-noise bench is to run
       at the code that the search holds at each corner, and runs at code 31 for now.
     - varactor bench; phase_noise bench at tt, code 31: -110.7 and -106.3 dBc/Hz for the low
       and high core (Leeson estimate, schematic). The held code is open.
   * - D10
     - low
     - Detector comments gave rppd values at half the kit's.
     - The detector was redrawn, and its comments give the values of the kit's sheet and end
       resistance.
     - detector bench.

Review of the second plan
-------------------------

The changed plan was reviewed once more in the same way. The plan was changed again for each
fault below.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - high
     - With bias_dac switched by en, a start-up from off at slow_cold waits for the idle mirror,
       then charges the base from 0.3 mA, 50 to 68 ns in all.
     - en acts on band_switch alone, so bias_dac and the replica stay biased while both cores
       are off, and the replica's current (about 0.4 mA at code 15) sets the base charge.
     - dac bench: base charge from en to 90% 5.2, 5.9 and 4.7 ns at tt, slow_cold and fast_hot
       with a 4 pF stand-in base; macro t90.
   * - E2
     - high
     - At vtune 0.1 V the varactor swings by more than the collector, so its cycle-averaged
       capacitance lies above the small-signal value and the top of the band lies below what a
       small-signal C-V predicts.
     - The varactor bench prints the capacitance driven at the held swing beside the
       small-signal value.
     - varactor bench.
   * - E3
     - high
     - With the RF variant's loss the held codes rise by 1.25 to 1.6 times, and a DAC sized on
       the lossless model ends on code 31.
     - Every bench runs the RF variant, and the DAC's full scale (about 8 mA of core current) is
       set from that tank.
     - core bench; macro codes at the three corners.
   * - E4
     - high
     - Five settled vtune points, two start-ups from off and six trials need about 2 us a run.
     - The macro reads the two vtune ends, and the first trial serves as the start-up at vtune
       0.1 V.
     - macro cpu_s.
   * - E5
     - medium
     - A gate resistor small enough for a 20 ns port adds up to 0.9 of the coil's loss.
     - The gate resistor (3.3 kohm in the low core) adds under a tenth of the coil's loss at the
       trim point, and the tuning port's pole is stated instead. Adding the tuning port's noise
       to the phase-noise estimate is open.
     - varactor bench, tuning port time constant.

Review of the third plan
------------------------

The bias-path and bench changes of the third cut were reviewed by reading and hand calculation
against the specification and the changed plan alone: codes that reset to 16, a 20 ohm emitter
return against a replica that copies 12 ohm, 0.35 um replica mirror devices, start-ups at the
held code in the macro bench, grouped parallel devices, and held codes in the pushing bench.
Every figure in the table is the review's own estimate. None of the faults has been fixed yet,
so the last column gives the run that shows each case or says that none does.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix proposed
     - Test or run
   * - F1
     - high
     - Where the first trial's code of 16 lies below the onset of oscillation, the first
       comparison reads below whatever the lowest clearing code is, so the MSB is kept and the
       search cannot hold a code under 17.
     - Show the onset code at each corner beside the held code, and add a macro case at a
       corner whose lowest clearing code is under 16.
     - macro at tt and fast_hot holds 17 on the low core with the trial at 16 silent
       (6.7 and 0.2 mVpp at the 9 ps step ceiling). The onset bench at tt shows codes 14 to 16
       settling at 414 to 549 mVpp when started from off, so lower codes clear once started.
   * - F2
     - high
     - A tester load of code 0 or 1 followed by start makes the first trials slew the mirror's
       gate from vcc (about 160 ns), so the comparisons at 16 and 24 read below and the search
       holds about 25 whatever the threshold code.
     - Open every search with a settle phase at code 16, longer than the slew at the slowest
       corner, or keep a pedestal current in the mirror.
     - not run (no cosimulation case loads 0 before a start).
   * - F3
     - medium
     - After a tester load of 31 the first comparison follows a 15-code step down, which the
       peak detector follows only through its bleed, so a slow bleed drops the MSB wrongly.
     - The settle phase of F2, and a detector case that steps 31 to 16 near the threshold.
     - not run.
   * - F4
     - medium
     - Below about code 8 the mirror's time constant reaches the trial's wait, so each reading
       still carries the previous code and pass can clear on a part that trims.
     - Keep the lowest clearing code at or above about 8 everywhere, or a pedestal current.
     - held codes 17 to 28 over the corners (macro); mismatch and crossings not checked.
   * - F5
     - medium
     - A replica that copies 12 ohm against the core's 20 ohm makes the core current at a fixed
       code move about 4.5% from -40 to 105 C and compresses the DAC's transfer.
     - Copy the core exactly (four emitters on about 200 ohm). At the same core current the base
       voltage, and so the slow_cold headroom, stays the same; the mirror ratio or the DAC unit
       then keeps today's full scale.
     - not run; listed as replica_core_return.
   * - F6
     - medium
     - The high core's start at vtune 0.1 V follows only about 130 ns off, which leaves the hold
       and follower nodes short of their off values, and each start also waits for the DAC to
       move from the other core's code.
     - Hold each core off for five time constants of its slowest node, with sel already set.
     - not run.
   * - F7
     - medium
     - The pushing bench's table of held codes is copied from macro runs and can go stale, and a
       die trimmed elsewhere can hold a higher code than the table.
     - Run pushing at the table code and at code 31, judge the worse, and generate the table.
     - not run.
   * - F8
     - low
     - 0.35 um mirror devices raise the output conductance against a 2% supply budget.
     - Record the replica current at codes 16 and 31 at both supplies at slow_cold and fast_hot.
     - dac bench, held code 17: 1.80% at tt and 2.70% at slow_cold.
   * - F9
     - low
     - That the kit scales mismatch with m is not shown, and the grouped DAC draws a different
       sample from the extracted units.
     - Compare one m=16 instance with 16 separate ones over a few seeds.
     - not run.
   * - F10
     - low
     - reltol 1e-3 with a 20 ps ceiling could move the read frequencies by a few MHz.
     - Bound the step in the read windows or record the difference once.
     - over the low core's search at tt, 1e-3 against 1e-4 moved the held frequency by 0.07%
       (about 2 MHz). The 20 ps ceiling also slowed each start by about 15 ns, so it is now 9 ps
       (see the design failures).
   * - F11
     - low
     - Reset now leaves the selected core at code 16 if enabled before a search or load.
     - Keep en low until done or load in the trim procedure.
     - not run.
   * - F12
     - low
     - A code within about 12% of onset grows too slowly to read as clearing inside a trial,
       which pushes the held code up.
     - Print the onset code per corner and require the held code to stay above it with margin.
     - not run.


Review of the proposed settle trial
-----------------------------------

The onset bench showed that the low core oscillates at code 16 at tt from off, but takes longer
than the 80 ns first trial to reach the threshold, so the search keeps the MSB and cannot hold a
code under 17 (see the design failures). A settle trial at code 16 of SETTLE_CYCLES + 2 periods
(220 ns at the default) that decides the MSB was proposed as a change to the plan and reviewed
by reading and hand calculation, against the specification and the changed plan alone. Every
figure in the table is the review's own estimate unless the last column gives a run.

The change is not taken. G5 shows that trials after a silent one start from off as well, so a
longer first trial leaves most of the problem in place, and G1 shows that the start-up row and
the trim point conflict whatever the first trial's length. Starting every trial from off and
comparing within 50 ns (G5), which also bounds the start-up, is the change to plan and review
next.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix proposed
     - Test or run
   * - G1
     - high
     - The search holds the lowest code that clears, which lies a few steps above onset, and such a
       code starts slowly from off. The estimate puts t90 at code 17 at tt near 60 to 90 ns against
       the 50 ns start-up limit, and the settle trial does nothing for it. A short read window
       flatters t90.
     - Hold a code margin above the lowest clearing code taken from a t90 sweep at slow_cold, or
       drive code 31 briefly after en rises, and read over a window that has stopped growing.
     - onset bench at tt, code 14 reads 305 mVpp 95 ns after enable against 414 mVpp settled. The
       macro's start-up at the held code reads 64.5 ns at tt (clean-clone CI run).
   * - G2
     - high
     - The plan's own figures were read as a search with the settle trial that still held 17. The
       held codes quoted are from the 80 ns first trial, which the plan text did not make plain.
     - Say which trial length each figure comes from.
     - none, the change is not built.
   * - G3
     - high
     - A tester load of 0 or 1, or a reset at a trial code of 0 to 2, needs about 160 ns for the
       mirror plus the start from off at code 16, more than 220 ns, so the MSB is kept wrongly.
     - About 35 settle cycles, or a standing current in the replica mirror.
     - not run.
   * - G4
     - high
     - Every downward step inside a search leans on the peak detector's bleed, not only the step
       after a load of 31. From about 850 mVpp at code 16 the detector crosses the threshold about
       60 ns into the trial at code 8, so a silent code can read as clearing and a good die ends on
       a low code with pass low. This applies to the present search too.
     - A detector reset that the logic pulses at each code change, or a bleed that falls from the
       code-31 level to below the threshold well inside a trial, with the figure stated.
     - not run, no detector case steps from a running core's level to idle.
   * - G5
     - medium
     - A trial below onset stops the core, so later trials start from off in a plain 80 ns trial (at
       tt the path 16, 8, 12, 14, 15 starts 12 from off), and the final trial at one code more is
       plain too. Later trials do not all start from a running core, as the plan says.
     - Start every trial from off and compare at a fixed time of 50 ns or less after enable, which
       holds the lowest code that clears and also starts within the limit. and the settle trial is
       then not needed.
     - not run.
   * - G6
     - medium
     - The bench's amplitude one code below the held code comes from the search's own unsettled
       trial, so the bracket checks the search against itself.
     - Start the code below the held one from off and read it after it settles.
     - not run.
   * - G7
     - medium
     - sel changed mid-search is not defined in the plan.
     - Latch the core at start and hold it until done.
     - the logic latches the core at start, not yet covered by a bench case.
   * - G8
     - medium
     - The settle trial adds 140 ns to each search, about a tenth of the macro run, which is already
       over its CPU budget.
     - State the measured CPU time of one run.
     - not run.
   * - G9
     - medium
     - The model that runs the search away from tt has no start-up or bleed dynamics, so G1 to G5
       cannot show there.
     - Fit an envelope time constant and the detector's bleed from block runs.
     - not built, the model is pending.
   * - G10
     - low
     - The datasheet's trim procedure must give the trial counts, the clock limit, vtune and the
       wait after reset.
     - Write them into the procedure.
     - not written, the datasheet is pending.

Review of the restarted trials and the rsil return
--------------------------------------------------

The next change to the plan put the emitter return on rsil, set C1/(C1+C2) to 0.4, moved the
tank coils to 5.35 and 4.05 nH, and let the logic drive the macro's en through a new output, run,
that holds the core off for the first two periods of every trial (trials of 80 ns, comparison
40 ns after enable). It was reviewed against the specification and the changed plan alone, by
hand calculation, a DC run of the core and replica at each corner, a large-signal amplitude model
of the core with an assumed tank resistance, and a cut-down transient deck for the CPU rate.

Three changes were made after the review and were not reviewed again: three periods off in
trials of 100 ns (H4), the confirmation and held code one above the lowest clearing code (found in the
macro runs, see the design failures), and en_low and en_high from sel alone (H3).

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - H1
     - high
     - Every trial recharges the base from ground through the replica's mirror alone, so a 12 pF
       base would take 19 ns of the 40 ns before the comparison at slow_cold, and trials at low
       codes would be ranked by the base charge.
     - None taken. The base charges in 6.7 ns at tt and 7.9 ns at slow_cold from en to 90%.
     - dac bench, base charge row.
   * - H2
     - high
     - With ratio 0.4 the emitter swing exceeds the return's DC drop at bcs -40 C, and the model
       shows the swing jumping to no bound from 3.3 mA.
     - Not fixed, the crossing is listed. The core runs at about 700 mVpp from code 12 up at
       ss, -40 C, 1.08 V and 810 mVpp at ff, -40 C, 1.32 V with bcs passives, with peak vce
       1.47 V. Ratio 0.3 took vce over 1.5 V at fast_hot.
     - fixed-code starts from off at both crossings, recorded under crossings in pending.
   * - H3
     - high
     - en_low and en_high follow en, so the follower and out switch with every trial and the
       detector sees a step at each enable.
     - en_low and en_high follow sel alone.
     - macro runs before and after, design failures.
   * - H4
     - medium
     - The mirror's settling carries about a quarter of a code step into the enable, so a trial
       after a large step reads the code before.
     - Trials of 100 ns with three periods off, so the code settles 80 ns before the comparison,
       which falls 50 ns after the enable.
     - macro runs at the three corners.
   * - H5
     - medium
     - A load of code 0 followed by start steps the mirror from 0 to 16 inside the first trial.
     - Not fixed in logic. The procedure forbids a start directly after a load of code 0.
     - not run.
   * - H6
     - medium
     - A change of sel during a search moves the bias to the other core while the search goes on.
     - Not fixed in logic. The procedure keeps sel steady through a search.
     - the logic testbench covers sel moved during a search for the registers only.
   * - H7
     - medium
     - en low during a search is ignored, and a start with en low runs the core.
     - run is en and not the off time at every moment, so en low keeps the core off, and that
       search ends on 31 with pass low.
     - logic testbench, en low through a search.
   * - H8
     - medium
     - At slow_cold the 19.3 ohm return leaves the mirror 0.10 V only up to 5.18 mA.
     - None taken, the held codes at slow_cold stay under 31.
     - macro at slow_cold, replica headroom row in pending.
   * - H9
     - medium
     - A macro run of about 2 us exceeds the CI aim when the corners run one after another.
     - The corners run as parallel jobs. The measured CPU time is kept in pending.
     - macro runs, macro_cpu_time.
   * - H10
     - low
     - A search that ends on 0 has no trial one below its held code.
     - The held code is now one above the lowest clearing code, so a search that ends on 0 holds
       2 and has a trial at 1.
     - logic testbench, every threshold position.
   * - H11
     - low
     - t90 timed from the tester's enable would include the logic's latency.
     - The measurement times start-ups from the macro's en.
     - macro bench.

Review of the fourth cut
------------------------

The fourth cut was reproduced at tt, run with the four drawn cells extracted and at crossings
that the project's list leaves out, and read trial by trial. The review then covered the changed
plan for extraction, crossings, current and CPU time (K-R rows). Rows whose fix belongs to the
crossings are left open here and kept in signoff/pending. The fixes below change sizes, wiring,
the build and the benches, but no block, connection or operating mode of the plan, so they were
not reviewed again. Figures of the macro are from runs with the four drawn cells extracted and
merged, with the varactor grouped by drawn cell unless the row says per finger.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - K1
     - high
     - Magic writes one RF varactor instance a finger (96 and 104 in the cores), so the low core's
       core_edge bench takes 68.6 s against 2.1 s on the schematic, and the macro cannot afford
       the extracted cells.
     - ``layout/merge_devices.py`` merges identical parallel MOS devices into one instance with
       m, groups the varactor fingers into the drawn RF cells and drops dummies, every capacitor
       kept. The cells' own configurations and the macro use the merged netlists.
     - the merge's tests. core_edge at tt on the low core: 66.6 s on Magic's netlist, about 5 s
       merged (2447.2 against 2453.5 MHz per finger and 2471.1 MHz per cell).
   * - K2
     - high
     - On extraction the bands separate (overlap -1.7 MHz at tt with the varactor grouped by
       cell). The low core's gate node carries 275 fF to ground and 156 fF to its source and
       drain node.
     - The varactor cells are drawn without the PCell's gate ring and strapped at both poly ends,
       which leaves 213 and 75 fF on the low core's gate (146 and 81 fF on the high core's). The
       tank coils moved to 5.27 and 4.46 nH to place the bands on the extracted cores.
     - macro with the drawn cells extracted: overlap 171.7, 192.8 and 133.2 MHz at tt, slow_cold
       and fast_hot; low core bottom 2454.0, 2398.2 and 2533.0 MHz; high core top 3093.6, 3047.6
       and 3141.9 MHz.
   * - K3
     - high
     - On extraction the amplitude stops rising with the code (780 to 818 mVpp over codes 17 to
       24 at tt per finger), so the search finds the onset, and at fast_hot the held swing is
       757 mVpp.
     - The emitter return's drop was smaller than the emitter's peak swing, so the junction
       rectified. The fourth cut's drawn cells already softened once the gate wiring changed, and
       the return went from 21.4 to 24.0 ohm at tt. The swing now rises with the code at every
       corner. Two plan targets stay open with their figures: 656 mVpp held at fast_hot (650) and
       2.7% over the code below on the high core at slow_cold (3%).
     - onset bench before and after (design failures); macro held and below, low core 559 and 534,
       487 and 469, 656 and 623 mVpp, high core 534 and 510, 469 and 457, 600 and 564 mVpp at
       tt, slow_cold and fast_hot; per finger 636 and 605 mVpp at tt, 712 and 662 at fast_hot.
   * - K4
     - high
     - At ss, 1.08 V, -40 C with bcs passives the low core covers 2778 to 3082 MHz with a hard
       onset, and at 1.32 V on that crossing peak vce reaches 1.469 V.
     - Open. The bands are placed from the crossing spread once the macro is run at the
       crossings on the extracted cells.
     - macro at the crossings, not run on this cut (pending, crossings).
   * - K5
     - high
     - At a hot crossing with wcs passives both searches end on code 31 and the high core stays
       silent, so function fails.
     - Open. The cause is to be found on the core bench at a fixed DC current with the HBT,
       resistor and capacitor corners switched one at a time.
     - not run on this cut (pending, crossings).
   * - K6
     - medium
     - The macro reads 10.68 mA at tt, 3% under the limit, and up to 11.40 mA over the samples,
       because the running core draws about twice its DC bias.
     - The longer return holds the running current lower. The current bench gives each block's
       share from a transient.
     - macro idd 8.76 mA at tt on the extracted cells; samples in the README; current bench at tt.
   * - K7
     - medium
     - core_edge biases the core at 9.3 mA with 1520 mVpp at out, so the drawn cores' rows are
       read at a swing that no trim holds.
     - core_edge now runs each core in the macro's own bias and output path (ref_bias,
       bias_dac, replica, band_switch, ef_buffer and the detector) at a fixed code near the one
       held at tt.
     - core_edge at the three corners in the cells' own configurations (README).
   * - K8
     - medium
     - One macro run takes 725 CPU-seconds on the schematic and 1627 on the extracted cells at
       tt, so CI would exceed 3 CPU-hours.
     - Every drawn cell is merged, and the macro bench integrates with the trapezoidal rule, which
       also reads the band bottoms truer. An extracted run still takes more than 8 CPU-minutes at
       tt and slow_cold, and the figure stands in signoff/pending.
     - macro CPU time on the extracted cells: 655, 747 and 513 s at tt, slow_cold and fast_hot.
   * - K9
     - low
     - Band edges are read 50 to 65 ns after the enable, while the gate still recovers from the
       start-up's pull of about 88 mV, so they sit 2.4 to 4 MHz above the settled value.
     - Not changed in the macro. The edge_settle bench measures the difference, which the README
       states beside the band edges.
     - edge_settle on the schematic at tt, low core at vtune 1.1 V: 2479.0 MHz at 50 to 65 ns and
       2474.4 MHz after 700 ns, 4.5 MHz.
   * - K10
     - low
     - phase_noise runs at code 31, and at slow_cold its idle-tank estimate reads a loaded Q of
       0.12 on the high core.
     - The idle collector has no tank resonance, so the old Q was meaningless. The estimate is now
       taken on the running core at the code held at each corner, from the energy in the coils
       over the power the core delivers, and a loaded Q outside 2 to the coils' own Q fails the row.
     - phase_noise at the three corners (README).
   * - K-R1
     - high
     - With a matched replica the weakest crossing needs about 6.6 mA at code 31, while the
       mirror keeps 0.100 V at slow_cold only up to 6.05 mA.
     - Open. The full scale is set from the onset currents at every corner and crossing after
       K-R4.
     - dac bench headroom row, not run on this cut (pending, replica_headroom_crossing).
   * - K-R2
     - high
     - A 20% limit on the emitter return's spread cannot add degeneration at cold bcs and removes
       it at hot.
     - The 20% limit is not used. The replica's return is to copy the core's rsil at ten times
       its value with the choke, which is left to the crossings.
     - onset bench, macro at the crossings (pending, replica_core_return).
   * - K-R3
     - medium
     - A second transient for the start-ups at vtune 1.1 V saves only about 9%.
     - Not taken then: the 400 ns wait runs at the step ceiling and holds about a tenth of the
       time points, so a second transient would save less than the trapezoidal rule did. Taken
       later to bring CI inside its CPU time, once the search and hold were separate runs: the hold
       run's start-ups at vtune 1.1 V are now a second transient from an operating point.
     - macro time points: 416111 in all at tt, about 44000 in the wait; hold run at tt, codes 18
       and 21, 156.9 CPU-s with the wait and 113.1 without (drawn cells extracted).
   * - K-R4
     - medium
     - Code 31 at the hot wcs crossing carries more current than fast_hot holds and still gives
       361 mVpp, so the failure is not the code-to-current spread.
     - Open, as K5.
     - not run on this cut (pending, crossings).
   * - K-R5
     - low
     - The running current at one code follows the amplitude, so it cannot stay within 20% over
       the corners.
     - The 20% budget applies to the DC current at one code on the dac bench.
     - dac bench at the crossings, not run on this cut.

Review of the temperature-tracking bias
---------------------------------------

A part is searched once, at 27 C and 1.2 V, and holds its codes over the whole range. The plan
was changed for that: the core's emitter return became rppd, the replica's return rsil, and the
replica's mirror 1 to 7. A reviewer who had no part in the change read the specification and the
changed plan, computed the bias from the kit's devices and estimated the swing by hand. The
runs named below hold each core at the codes that the macro's search holds at 27 C and 1.2 V
(tt 19 and 21, ss with wcs passives 26 and 29, ff with bcs passives 18 and 16) and start it from
off at every crossing of -40 and 105 C with 1.08 and 1.32 V, drawn cells extracted (experiment
decks held_tt, held_ss_w and held_ff_b, outside the project).

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - P1
     - high
     - A flat loop gain holds the swing in units of VT, so at -40 C a held code was estimated to
       give 0.88 of its 27 C swing, under 400 mVpp at 1.08 V near a 430 mVpp threshold.
     - No change. The runs show a smaller loss at 1.32 V (the high core at tt 522 mVpp at -40 C
       against 539 at 27 C). At 1.08 V the follower sets the swing, and the lowest figures are
       436.5 mVpp (tt, high core) and 444.7 mVpp (ss, low core).
     - held_tt, held_ss_w; the macro bench's held crossings.
   * - P2
     - high
     - rsil rises 13.5% at wcs and the 24 ohm rppd 7.1%, so ss with bcs passives was estimated
       to be weaker per code than ss with wcs, and rsil at bcs with rppd at wcs weaker still.
     - No change. The search holds 18 and 17 on ss with bcs passives and 26 and 29 with wcs,
       because the capacitors and the npn corner weigh more. The kit moves both resistors in one
       section, so the split case is no corner of it.
     - macro search at 27 C and 1.2 V on ss and ff with both passive corners.
   * - P3
     - high
     - A search that ends on 30 holds 31, its lowest clearing code, with no margin, and can still
       pass.
     - The logic reports pass low when the search ends on 30 or 31.
     - trim_logic_tb, every threshold position on both cores.
   * - P4
     - medium
     - The core current rises 1.19 times at 105 C, not 1.24, so the held code's start-up margin
       was estimated to be gone.
     - Budget corrected to 1.19. The slowest start-up at 105 C is 40.5 ns (ff, high core,
       1.08 V).
     - held_ff_b, held_tt, held_ss_w.
   * - P5
     - low
     - A larger full scale eats the replica mirror's 0.10 V at -40 C and 1.08 V.
     - Met at slow_cold with 0.103 V at code 31 and 894 uA in the replica. The crossings were
       not run.
     - dac bench at slow_cold.
   * - P6
     - low
     - The plan gave rppd +170 ppm/K, the current ratio 1.24 at 105 C and equal current densities.
     - Text corrected: 23.9 to 24.2 ohm from -40 to 105 C, 1.19, and the core at about half the
       replica's density.
     - resistor op at three temperatures.

Review of the shorter search trials and the split hold run
----------------------------------------------------------

To bring CI inside its CPU time, each search trial now turns its core off on the edge where the
logic samples the comparison, the hold run starts the cores at vtune 1.1 V in a second transient
from an operating point, and the held crossings start only in a run whose folder is named after
the corner alone. A reviewer who had no part in the change read the specification and the
changed plan and worked the cases below by hand, with no simulation. The runs named below are
the macro bench at tt (signoff sim, drawn cells extracted) and experiment runs of the search and
hold decks on the same cells, outside the project.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R1
     - medium
     - The first trial of a search follows three periods off and every later one four, and a
       tester that keeps en high across a change of sel starts the first trial after a full swing.
     - Not changed. The macro bench holds en low between the searches, and the trim procedure is
       to do the same. The datasheet that states it is not written yet.
     - macro_search.sp schedule; pending, datasheet.
   * - R2
     - medium
     - A trial that clears just at the comparison leaves charge on the detector that can push
       the next, lower code to a false clear.
     - Not new, and the change lengthens the off time from 30 to 40 ns. At reltol 1e-3 the held
       codes stayed 18 and 21 at tt and 26 and 29 at slow_cold.
     - macro bench at tt; search deck at slow_cold.
   * - R3
     - low
     - The varactor bias nodes follow a 60% on time through a search, so a trial does not start
       fully from off.
     - Accepted. At tt the codes held, and the swings at the held code and one below, now read
       10 ns earlier in each trial, moved by 0.6%.
     - macro bench at tt against the clean-clone CI run.
   * - R4
     - low
     - The replica mirror has 30 ns from the enable's fall to the next enable, and its gate is
       slow, which could favour the next start after a code falls.
     - Not changed. Applying the next code on the sampling edge is a change of the logic that
       was not made here.
     - not run.
   * - R5
     - low
     - The plan did not name the sampling edge, the block table still said the core was off only
       at the start of a trial, and the note on four periods off read like the new off time.
     - Text corrected: evaluation at 80 ns, sampling and turn-off at 90 ns, and the note now names
       OFF_CYCLES 4 and its 40 ns to the comparison.
     - none.
   * - R6
     - low
     - A decoded run could pulse while the trial counter wraps.
     - run is en and the inverse of a register, so no count decode reaches it.
     - none. The logic is not synthesised yet.
   * - R7
     - low to medium
     - A swing window that reaches the trial's end would take in the turn-off.
     - The windows end 1 ns before the trial's last period, 59 ns after the enable, and the plan
       says so.
     - test_vco_measure, search trials with the core off in their last period.
   * - R8
     - medium
     - alterparam with reset could draw the mismatch again, so the 1.1 V start-ups of a sample
       would run on a new draw.
     - The draw is kept. With both cores off at the start, mismatch sample 6 drew 1.96960 mA in
       both transients, against 2.11315 mA without mismatch.
     - hold deck on sample 6 at codes 19 and 22.
   * - R9
     - low to medium
     - The second core in each transient starts after the first has run, with no stated time
       after the change of sel.
     - The high core's enable follows sel by 33 ns in both transients. Before the change it
       followed sel by 1 ns at vtune 1.1 V. Its t90 there at sample 6 is now 27.3 ns, against
       30.1 ns.
     - hold deck on sample 6 against the clean-clone CI run.
   * - R10
     - low
     - A settled gate moves the band edge read at vtune 1.1 V against the 400 ns wait.
     - At tt the edges at 1.1 V moved from 2806.00 to 2806.00 MHz and from 3091.71 to
       3091.74 MHz. The edges at 0.1 V moved by 2.1 and 1.5 MHz, from the changed time steps.
     - macro bench at tt against the clean-clone CI run.
   * - R11
     - medium
     - The crossing rule depends on the names of signoff's run folders, so a renamed folder would
       drop the crossings without a word.
     - The bench prints a line whenever a run starts no crossings, and the held rows fail when
       their figures are missing. The rule is tested with both names.
     - test_macro_bench, none in a run of a row's values.
   * - R12
     - low
     - At slow_cold the vce_peak row's run at 1.32 V repeats a held crossing, so one condition
       gives two peak vce figures.
     - Both are judged, each by its own row (vce_peak and held_vce_peak).
     - none.
   * - R13
     - low
     - A tester that enables a core just after a load starts it on an unsettled mirror.
     - Left to the trim procedure in the datasheet, which is not written yet.
     - pending, datasheet.
