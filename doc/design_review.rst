Design review
=============

The plan was read by reviewers who had only the requirements and the plan, each hunting one kind of fault:
ordinary operation, limits and mode changes, and the budgets. Each case below was worked through with the
kit's numbers, and the plan was changed as shown before design began. A second reading of the plan added the
cases S1 to S3. No requirement was eased. The last column names the run that covers each case and gives its
result; a result marked *schematic* came from transistor-level simulation of the schematic netlists with
estimated wire loads, and *core extracted* means that the averaging core was simulated from its drawn layout
while every other block stayed schematic. A later reading of the first landing added the cases R12 to R23, and a reading of the signed-off version the cases R24 to R28 and R37 below (the others of that reading are not built yet).

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 28 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and result
   * - R1
     - serious
     - A common-source regulation amplifier with a current-source load has a gain of 30 to 300. The pin pole
       (common-gate gm against 2 pF) runs from about 15 krad/s at 1 nA to about 100 Mrad/s at 7.5 uA and
       meets the amplifier pole inside that range, where 45 degrees needs a loop gain of 6.8 or less. A gain of
       60 gave about 30 degrees at 100 nA and 20 degrees at 7.5 uA. A dominant amplifier pole would need about
       1 nF a channel.
     - Loop gain held at about 5 or less wherever the two poles lie within a decade, with no compensation
       capacitor on the amplifier output.
     - ``stability`` at 1 nA, 10 nA, 100 nA, 1 uA and 7.5 uA, every corner, loop broken at the
       ``soalume_rgcamp`` output. Result, schematic: at least 74 degrees (ss_cold, 100 nA); at 7.5 uA the loop gain stays below 0 dB at every corner and the bench reports 180.
   * - R2
     - serious
     - The timer stayed enabled in power-down, because PD cleared ``ready`` and ``osc_en`` followed. The ring
       then floats through mid-rail on leakage and the first clock gate draws tens of uA at ff_hot.
     - ``osc_en`` is PD low, bias_ok high and ``ready`` low. A disabled ring is parked at the rails with its
       clock output low, and no gate-driving node floats in power-down.
     - ``powerdown`` transient at ff_hot, IREF fed and IREF open, with the clock, ``osc_en``, bias_ok and
       the eight comparator outputs measured against VSS (row ``powerdown_rails``). Result, schematic: every one of these nodes within 1 mV of VSS at ff_hot with IREF open.
   * - R3
     - serious
     - The wake-up budget left out the channels' turn-on from their clamps (1 pC on each pin, about 2.7 pC on
       each mirror gate, the charge on SUM) and the time the timer runs on its 30 nA floor. The estimate came
       to 5.3 us at ss_cold against 5 us.
     - Turn-on added to the budget (3.3 us typical, 4.3 us at ss_cold), the PMOS area cut from 250 to
       180 um^2, and no compensation capacitor on the amplifier, so the common-gate gate rises in about
       0.1 us.
     - ``wakeup`` at ss_cold (row ``wakeup_time``), false edges at every corner and at 100 nA and 5 uA mean
       (row ``wakeup_false_edges_range``). Result, clean-clone CI run of commit f61e748, core extracted: 4.81 us at ss_cold, no
       false edge at 1 uA at any corner, none at 100 nA mean at any corner (wake-up 11.9 us to 19.2 us), and none
       at 5 uA mean at any corner (1.89 us to 2.58 us). The 5 uA runs at tt and ss_cold had stopped at the
       channels' release until the pin clamp was made to let go after the gate clamp (wake-up stop note).
   * - R4
     - serious
     - The decision delay was budgeted as mirror settling followed by a separate node C slew. At the trip the
       net current into node C is zero and grows only at the mirror's pace, which gave 0.68 us at tt and up to
       0.92 us at ff_hot before extraction.
     - One combined response, with the mirror time constant near 0.27 us at tt and node C at 20 fF or less.
     - ``delay`` at every corner. Result, clean-clone CI run of commit f61e748, core extracted: 0.67 us to 0.87 us, worst at ff_hot.
   * - R5
     - serious where IREF comes from VDD
     - IREF was sunk to VSS in power-down, so a reference fed from VDD kept flowing (0.8 uA to 1.2 uA), and the
       logic's leakage had been read at 100 C and 1.95 V. Together 1.4 uA to 1.9 uA against 2 uA.
     - IREF is high impedance in power-down, PMOS cascode gates go to VDD, and the logic is budgeted at 105 C.
     - ``powerdown`` at ff_hot with IREF fed from VDD through a PMOS current source that runs out of
       compliance (rows ``powerdown_current`` and its stretch row). Result, schematic: 0.106 uA at ff_hot, including what the reference drives into IREF.
   * - R6
     - minor
     - With code 8 nominal and a step of 0.08 units the trip ratio ran from +8.7 % to -6.5 % with steps of
       1.17 % to 0.88 %, so quantisation reached 0.58 %. A 1 % LSB device at the unit's length fell into the
       kit's narrow-width bins.
     - Code 7 nominal, about -7.5 % to +7.5 %, step 1.0 % to 1.1 %, trim segments made of unit fingers with
       the LSB as a series stack.
     - ``trim`` at every corner, with the 16-code sweep on transistors at 27 C and 1.8 V (rows
       ``trim_step_min``, ``trim_step_max``, ``trim_range_low``, ``trim_range_high``). Result, schematic: code 7 chosen at every corner, range -7.7 % to +8.2 %, steps 0.92 % to 1.22 % (the step rows stay open).
   * - R7
     - minor
     - A hysteresis of 0.1 % is about the rms noise current at node C over the mirror bandwidth, so a slow
       crossing chatters, and an encoder counts each extra edge as a step.
     - A switched copy of the mean gives 0.5 % to 0.8 % full width, at least four times the rms noise from a
       ``.noise`` run. The error row keeps the worse edge.
     - ``mismatch`` at every corner (row ``hysteresis``) and the core noise testbench. Result, schematic: full width 0.69 % to 0.74 % over the corners. The rms noise current at node C from the core noise testbench (1 Hz to 1 MHz) is 0.92 nA to 1.04 nA at 1 uA, so the hysteresis is about six times it; this is an estimate from ``.noise``, since ngspice devices are silent in transient.
   * - R8
     - minor
     - The test codes were balanced. With seven channels lit at 1.2 and one at 0.8 the mean is 1.15, so the lit
       channels sit only 4.35 % above the threshold.
     - Codes with 1, 4 and 7 of 8 channels lit. Every channel 20 % from the resulting mean is possible for
       1 and 4 lit channels only. With 7 lit, the dark channel would need a negative current, so the bench
       gives it 0.2 of the mean and the lit channels sit 11.4 % above the mean.
     - ``function`` and ``pattern``. Result, clean-clone CI run of commit f61e748, core extracted: no wrong bit at 100 nA, 1 uA and
       5 uA at any corner. The bench starts from the state after wake-up (awake start note), so each run takes
       under 2 CPU minutes.
   * - R9
     - minor
     - The headroom line used the amplifier's gate voltage at 100 nA. At its own 0.5 uA the pin is near
       0.47 V at ss_cold, which leaves 0.14 V for the common-gate device at 7.5 uA.
     - Common-gate W/L of 10 or more. Above about 6 uA at ss_cold the device may leave saturation, which
       costs input impedance but not accuracy.
     - ``stability`` at 7.5 uA and ``pattern`` at 5 uA mean, ss_cold. Result, clean-clone CI run of commit f61e748: at 7.5 uA the stage is a plain common-gate input at every corner (peak loop gain below 0 dB). The ``pattern`` run at 5 uA and ss_cold gives no wrong bit.
   * - R10
     - minor
     - The mismatch budget used gm/I of 11 V^-1 where the kit gives 12 to 15 V^-1.
     - Budgeted at 13 V^-1, 1.6 % in total. The 1 % stretch needs about 550 um^2 a PMOS device, which breaks
       the decision delay.
     - ``mismatch``, 30 samples at tt (row ``mismatch_sigma`` and its stretch row). Result, schematic with the
       core extracted, DC trip sweeps, clean-clone CI run of commit f61e748: sigma 1.43 % over 30 samples at tt, so the 1 % stretch row is
       missed. Once each at ss_cold and ff_hot (crossings page): 1.69 % and 1.14 %.
   * - R11
     - minor
     - Planted faults were costed at 10 CPU minutes, but each reruns its row at every corner.
     - About 100 CPU minutes, 15 minutes on 8 cores.
     - CI wall time of each landing, in the README. Result: the clean-clone CI run of commit cf9d573 took 594 s on 8 cores and about
       59 minutes of single-thread run time, four planted faults included (1.1 minutes of it).
   * - S1
     - serious
     - At 5 uA mean and ff_hot the 32-count could end in about 0.38 us, before three mirror time constants
       (about 0.4 us), so BGOOD could rise while bits near the mean still move, and no wake-up row ran there.
     - The timer period is clamped at about 25 ns. The false-edge row also runs at 100 nA and 5 uA, with two
       channels only 5 % from the mean.
     - ``wakeup`` (row ``wakeup_false_edges_range``). Result: the timer period at 7.5 uA is 22 ns to 41 ns over
       the range crossings (crossings page, timer before its power-up change). In the clean-clone CI run of commit f61e748, no false edge
       at 5 uA mean (wake-up 1.89 us to 2.58 us) or at 100 nA (11.9 us to 19.2 us) at any corner.
   * - S2
     - minor
     - Trim range, step and monotonicity were never checked on transistors, so a dead TRIM3 segment would pass
       while half the range is missing.
     - All 16 codes are swept on transistors inside the trim bench, with rows on both step ends and both
       range ends.
     - ``trim`` (rows ``trim_step_min``, ``trim_step_max``, ``trim_range_low``, ``trim_range_high``).
       Result, clean-clone CI run of commit f61e748, core extracted: range -7.7 % to +8.2 %, monotonic, steps 0.92 % to 1.22 %. The step rows are open after three attempts, because a trim that adds diode width changes the ratio as one over the width, so the steps shrink towards code 15 (trim step note).
   * - S3
     - serious
     - In power-down the mirror gate sits at VDD, and at wake-up its 2.7 pC could leave only through the
       photocurrent, 1.7 us at 1 uA, while the timer runs on its floor. That breaks the 5 us wake-up.
     - The mirror gate gets its own short discharge path at wake-up.
     - ``wakeup`` at ss_cold and the front-end wake-up testbench. Result, schematic: a pull-down on each mirror gate, released by a small copy of the mirror current once the channel conducts, brings copy 2 within 2 % in 0.8 us at 1 uA and 2.7 us at 100 nA at ss_cold (front-end wake-up testbench, stand-in bias). The channels are released only once BIAS_OK is set. Whole-circuit wake-up: 4.74 us at ss_cold (clean-clone CI run of commit f61e748).
   * - R16
     - serious
     - Whole-circuit runs were too slow for the rows that need them: at a 2 ns step cap an 18 us run took about
       14 CPU minutes, and the 100 nA and start-up runs did not finish in 30. The cap had been set because the
       kit flip-flops miscount at longer steps, and it still lost counts (32 of 34 clocks at tt and 1 uA).
     - A bench-side pacer (``benches/lib/pacer.sp``) holds the step near 0.7 ns while the ring node that drives
       the clock buffer is near the buffer's switching point, and lets it grow elsewhere and once the timer is
       parked. The cause of the miscount, and why a step that spans the buffer's first movement loses a count,
       are in the flip-flop time-step note. The rows ``wakeup_clock_count`` and ``wakeup_clock_count_range`` hold
       every wake-up to 34 clocks. Each figure takes the cheapest faithful run: DC sweeps for the trip points,
       the analog section with the output gates for the decision delay, the function testbench starting from
       the state after wake-up (awake start note), KLU in the whole-circuit decks, and device bypass in the
       decks that wake the macro.
     - ``clock_count`` at every corner, the count rows and every bench's run time. Result, clean-clone CI run of
       commit cf9d573: 34 clocks in every wake-up run, 59 one-thread minutes and 594 s of wall time for the
       whole CI, longest run 3.7 minutes (the dip at ss_cold). The machine's speed moves by a factor of two to
       three: the benches that did not change took about half their minutes of the clean-clone run of commit
       b30d04b (142 minutes, 1383 s). On the slowest machine seen (the run of commit f61e748, 196 minutes) this
       run would take about 160 minutes and its longest run about 10. Per-bench minutes are in the README.
   * - R12
     - serious
     - The wake latch set on a false "all rails ok" while the supply ramped: in ``soalume_bias`` alone at tt
       with a 10 us ramp and PD low it set at 5.94 us (VDD 1.07 V) with VBNC at 10 mV, because both devices of
       the VBNC race were off and read ok. At ss_cold the awake node floated below 0.97 V with the channels
       unclamped and unbiased.
     - Every rail race has a default pull of about 30 nA towards not-ok from a small bias of its own, so a
       dead rail or a race with both devices off reads not-ok. The latch is held clear by a separate VDD
       brown-out detector with hysteresis, powers up cleared, and sets only after every detector has agreed for
       about 0.2 us. BIAS_OK is buffered from the latch node.
     - ``startup`` (10 us ramp, PD low) at every corner, the ``dip`` row, and a 1 ms ramp once (start-up ramp
       note). Result, clean-clone CI run of commit f61e748, core extracted: ``startup`` gives no wrong bit at tt, ss_cold and ff_hot. The ss_cold ramp first timed out, because the timer powered up enabled and its ring crawled below 1.1 V; the timer now powers up parked (timer power-up note). The 1 ms ramp at tt gave no wrong bit, but the latch set, cleared and set again within 0.7 us before the count began (start-up ramp note).
   * - R13
     - serious
     - The wake-up figure was BGOOD, not valid outputs: a waveform with BGOOD at 3 us and an output 5 % above
       the mean rising only at 7.5 us gave ``wake_us`` of 2.0 and no false edge.
     - ``wake_us`` runs to the later of BGOOD and the last output edge. From BGOOD on, an output may make one
       edge within 5 ns of BGOOD, and any other edge while the light is constant is false, in the wake-up and
       function measurements alike.
     - Known-waveform tests in ``tests/test_measure.py`` (a late edge before and after BGOOD), then ``wakeup``
       and ``function``. Result, clean-clone CI run of commit f61e748: no false edge at 1 uA at any corner (wake-up 3.88 us to 4.81 us), none at 100 nA (11.9 us to 19.2 us) and none at 5 uA (1.89 us to 2.58 us) at any corner. No function run has a false edge.
   * - R14
     - serious
     - The trip measurement paired the first rising and first falling edge without checking order or count, so
       a one-sample chatter or an output that started high gave a false trip.
     - The output must start low, rise exactly once before the ratio's maximum and fall exactly once after it,
       or the measurement fails. The DC trip sweeps go through the same check.
     - Tests with chatter, an output that starts high and both edges in both orders. Result: pytest passes in
       the CI run, and mutations of the check made on a scratch copy were each caught by a failing test.
   * - R15
     - serious
     - The measurements inside the trim and model benches had no tests, and three mutations (delay from the
       falling edge only, the trim step as slope over average, the smallest centre as the chosen code) left
       every test passing.
     - Known-answer tests for the window trips, the core's average and step fit, the front end's gains and
       time constant, the comparator offset, the code choice and the delay with the rising delay the larger.
     - ``tests/test_trim_model.py`` and ``tests/test_measure.py``. Result: the three mutations, applied one at a
       time to a scratch copy, each made 1 to 5 tests fail; pytest passes on the project.
   * - R17
     - serious
     - Node C ran from the core's threshold cascode to the channel's comparator with no wire load, and each
       10 fF there adds about 0.07 us to the falling decision.
     - The threshold cascode and follower leave the core for a channel leaf, ``soalume_threshold``, beside the
       comparator. The long wire is the mirror drain MT[k] (20 fF estimated), node C carries 5 fF. The first
       version also estimated 20 fF on each hysteresis tap H[k] from the core, and the outputs then chattered
       at 100 nA and ff_hot (8 wrong bits; 0 with the H loads removed), because the switch joins H to node C.
       The hysteresis copy moved into the channel leaf as well, and the long run is now the static HREF line.
     - ``delay`` at every corner, on the analog section with the sequencer's output gates. Result, schematic
       (``signoff sim`` of the working tree before commit 0b26fa7): 0.67 us at ss_cold, 0.74 us at tt and
       0.89 us at ff_hot. In the clean-clone CI run of commit f61e748, with the core extracted: 0.67 us at ss_cold, 0.74 us at tt and 0.87 us at ff_hot.
   * - R18
     - serious
     - A core array with taps only in its ring breaks Magic's LU.2 rule (every n-diffusion within 15 um of a
       contacted substrate tap) for most inner sites.
     - A contacted tap stripe in every row gap, every row the same; the layout script stops if any device is
       more than 15 um from a tap or any group's centroid is more than 0.5 um from the array centre.
     - ``signoff run signoff/soalume_core.toml``. Result, extracted: no DRC error in Magic's full rules or the
       kit's KLayout deck, LVS match (154 devices), the worst device about 3 um from a tap. The same configuration passes in the clean-clone CI run of commit f61e748.
   * - R19
     - serious
     - Clearing bias_ok from the rail detectors on a supply dip brings back the release oscillation: releasing
       the channels kicks VBPC, the detectors clear the latch, the channels re-clamp, over and over.
     - Only PD, a missing IREF or the brown-out detector clears the latch, and the clear wins over the set. The
       boosts stay armed after the latch sets. The IREF check no longer watches VBP, which the release kicks.
     - The ``dip`` row of the project's own (VDD from the corner's supply to 1.0 V and back, PD low, light on,
       the code changing during the dip). Result, clean-clone CI run of commit cf9d573, core extracted: no wrong bit after the dip at any corner, BGOOD falls in the dip and returns 3.16 us to 4.21 us after the supply. The run wakes from power-down before the dip, so its operating point converges without ngspice's transient fallback (awake start note).
   * - R20
     - moderate
     - Two planted faults of the plan would not have been caught: a slip in the core's schematic is invisible
       once the core is simulated from its extraction, and a clamp on the wrong phase acts while running.
     - Circuit faults go in cells that stay schematic and are caught by a met row with a short bench, each
       shown once before its entry was written.
     - The faults check. Shown first in copies of the project: the input mirror drawn at twice its length
       (``input_mirror_length.patch``) gave a decision delay of 1.33 us at ff_hot and 1.07 us at tt, and moved
       the model's ``tau_us`` at tt from 0.170 to 0.433; the clamp of the regulation amplifier with its gate on
       the wrong net (``rgc_clamp_gate.patch``) gave a phase margin of 10.9 degrees at ss_cold and 1 uA; one
       threshold finger joined to SUM (``core_finger_to_diode.patch``) failed LVS. The logic fault, the wake-up count compared one clock early (``wake_count.patch``, against 24 since the count is 26), gave 7 failures of the sequencer's self-checking bench. In the clean-clone CI run of commit f61e748 each of the four is caught (faults check of both configurations).
   * - R21
     - minor
     - The stability bench printed 180 degrees whenever the loop gain at 1 Hz was below 0 dB, the model's
       comparator offset was measured with 1 GOhm on H, and the supply current was averaged whether BGOOD was
       up or not.
     - The stability post takes the worst margin over every unity-gain crossing and reports 180 degrees only
       when the peak gain over frequency is below 0 dB. The offset deck loads H with the channel's hysteresis
       copy and sinks node C through the threshold cascode. The supply current is averaged from 1 us after
       BGOOD, and the bench fails without BGOOD.
     - ``stability``, ``model`` and ``supply``. Result, clean-clone CI run of commit f61e748: phase margin at least 74.3 degrees from 1 nA to 1 uA, and at 7.5 uA the peak loop gain is below 0 dB at every corner (180 reported); the model's comparator offset is -0.004 % to -0.005 %; supply current 34.3 uA at tt. That run started the supply testbench from the state after wake-up; it now wakes first again and fails without BGOOD (34.31 uA in the clean-clone CI run of commit f0d5144), because the awake start hid a high-current DC state at 105 C (awake start note).
   * - R22
     - minor
     - Records that did not match their runs: the mismatch and CI-time rows of this table carried the
       phase-margin result, a result cited separate runs without naming them, and a test skipped silently when
       ``PDK_ROOT`` was unset. The R8 fix asked for every channel at 20 % from the mean, which no 7-of-8 code
       allows.
     - The rows were corrected (R8 now gives the 0.2 and 11.4 % codes), every result names its run, and the
       kit test fails when ``PDK_ROOT`` is unset.
     - This table and ``tests/test_netlist.py``. Result: the kit test was seen to fail with ``PDK_ROOT`` unset.
   * - R23
     - minor
     - VBNC is a replica biased for 1 uA, so the trip moves at 100 nA and 5 uA in a way that one trim code
       cannot follow, and no row judged it.
     - The trip error over the light range is recorded in the README and datasheet.
     - ``trim`` with ``--at imean=100n,5u --at code=7`` at every corner (``signoff sim`` on commit e3384f9,
       core from its extraction). Result: at 100 nA the error is +0.91 % to +1.85 % (the rising trip outside
       1.5 % at every corner), at 5 uA -0.32 % to +0.48 %.
   * - R24
     - serious
     - The wake-up did not hold over mismatch. Six samples of the whole-circuit wake-up at ss_cold and 1 uA
       took 4.54 us to 5.07 us, two over 5 us, and ten samples of the timer and sequencer alone spread the
       count by a sigma of 0.50 us. The period rested on small mirrors and 0.3 um2 starvers.
     - The count and the matching are traded together (timer matching note): every device that sets the
       period is a unit of one geometry per kind, about seven times the old area, and the sequencer counts 26
       clocks in place of 32 (28 edges with the synchroniser).
     - ``timer_period_spread`` (30 samples of a four-period timer testbench at ss_cold and ff_hot, sigma/mean
       at most 5 %) and ``wakeup_clock_count``. Result, clean-clone CI run of commit 81e30a7: sigma/mean of the period 3.42 % at ss_cold and 3.98 % at ff_hot;
       every wake-up counted 28 edges. The whole-circuit wake-up at ss_cold and 1 uA with ten mismatch samples
       (``signoff sim`` with a scratch row of ``samples = 10``, on the circuits of commit fd83d27, run once
       outside CI): 3.81 us to 4.15 us, mean and three sigma 4.39 us, 28 edges and no false edge in every
       sample. Ten samples of ``clock_count`` at ff_hot and 1.03 uA: mean less three sigma 2.90 us, twice the
       channels' settling of 1.45 us (timer matching note, before the last 20 fF on the RC driver).
   * - R25
     - serious
     - PD during the wake-up count left the clock running on stored charge for about 2 us, and a 444 uA spike
       followed when the ring flipped.
     - A new timer input, BIAS_OK, clears the enable latch at once in any phase. PD, a lost IREF and a
       brown-out all clear BIAS_OK, and the sequencer is held cleared then.
     - ``abort_park`` and ``abort_supply`` (``abort`` testbench: 100 nA, PD raised while CLK is high a few
       clocks into the count, dark after PD). Result, clean-clone CI run of commit 81e30a7: CLK low 4.33 ns (tt), 6.61 ns (ss_cold) and 3.15 ns (ff_hot) after PD, and the largest supply current from 0.5 us after PD 0.113 uA, 0.093 uA and 0.233 uA. Ten mismatch samples of the park time at ss_cold (``signoff sim`` with a scratch row, on commit 076328a, outside CI): 5.46 ns to 6.77 ns (aborted wake-up note).
   * - R26
     - serious
     - The brown-out detector could keep a skewed part asleep at 1.62 V: rising trip 1.56 V with slow PMOS at
       -40 C and IREF at 1.2 uA. With IREF at 0.8 uA the wake-up at ss_cold and 5 uA stopped at the release of
       a bright pin.
     - The sense device is W=4 L=10 against half of IREF, which takes about 0.1 V of overdrive off every trip
       and clears BIAS_OK sooner in a fast dip (brown-out note). A capacitor on the pin clamp's delay node
       keeps a bright pin from being pulled to -0.1 V at the release (wake-up stop note).
     - ``signoff/soalume_brownout.toml`` (tt, ss, ff, sf, fs at -40 C and 105 C, IREF 0.8 uA and 1.2 uA,
       twelve mismatch samples at the worst corner) and the ``dip`` row. Result, clean-clone CI run of commit
       81e30a7: configuration SIGNOFF PASS, rising trip 1.106 V to 1.431 V over the twenty runs, 1.444 V at the mean and three sigma of the twelve samples at sf, -40 C and 1.2 uA, falling trip at least 249 mV above the highest supply at which a bit goes wrong, and no error in the dip at any corner. The falling trip lies up to 144 mV below our own rail criterion (a stretch row, missed). The wake-up rows at IREF 0.8 uA and 1.2 uA (``signoff sim`` of ``wakeup`` at the
       three corners and three light levels, on the circuits of commit fd83d27, run once outside CI): 28 edges
       and no false edge in all 18 runs, 4.16 us and 4.01 us at ss_cold and 1 uA, and the 5 uA runs ran
       through (2.50 us at ss_cold and 0.8 uA). No row was added for IREF, because none of these came near a
       limit.
   * - R27
     - moderate
     - One ff_hot mismatch sample's hysteresis was 0.32 % against 0.62 % nominal.
     - The run could not be rebuilt from any commit. A 60-sample run found one of the same kind, and it was the
       DC sweep leaving its branch before the fold, not the circuit (hysteresis over mismatch note). The
       mismatch testbench sweeps twice, half a step apart, and takes the wider loop.
     - ``hysteresis_samples`` (30 samples at tt), ``hysteresis_samples_corners`` and ``mismatch_sigma_corners``
       (10 samples at ss_cold and ff_hot). Result, clean-clone CI run of commit 81e30a7: hysteresis 0.559 % to 0.652 % over the 30 samples at tt, 0.520 % to 0.622 % and 0.589 % to 0.664 % over the 10 at ss_cold and ff_hot, and the trip-ratio sigma 1.39 % at tt, 1.17 % at ss_cold and 0.78 % at ff_hot (below the 1.91 % and 1.29 % that the same testbench gave in the hysteresis over mismatch note, a difference not run down, and the higher figures are the ones to design with).
   * - R28
     - serious
     - The benches that started awake accepted a failed operating point.
     - Every bench's post reads its run log and fails on a transient operating point, supply and power-down
       included. The dip and function testbenches wake from power-down, and the node sets of the awake start
       are gone (awake start note). The comparison of the supply before the dip with the supply after BGOOD
       returns is not built yet.
     - Tests of the log check (``tests/test_measure.py``, ``tests/test_dip.py``) and every whole-circuit row
       in the clean-clone CI run of commit 81e30a7.
   * - R37
     - minor
     - ``clock_count`` at tt with its own default step and no pacer counted 31 edges, not 34.
     - The block testbench uses the step pacer by default. Every whole-circuit wake-up prints its count.
     - ``clock_count`` at tt, ss_cold and ff_hot (``signoff sim``, timer matching note): 28 edges each.
       ``wakeup_clock_count`` and ``wakeup_clock_count_range`` in the clean-clone CI run of commit 81e30a7.
