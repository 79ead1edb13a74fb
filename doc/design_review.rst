Design review
=============

The plan was reviewed before design work by reading and arithmetic, with each finding worked through a concrete case. A second round of cases arrived later and is entered in the second table, and the repairs from the review of the first whole filter in the third. The tests and runs named here are the project's own; the rows of signoff/decimator.limits.toml are named by their row name.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Transmission gates at vdd/2 are off at ss, 1.08 V, -40 C, so a 76 fF tap tracks only 43 % in 12 ns.
     - blocks the design
     - Common modes at 0.35 vdd (inputs, outputs) and 0.25 vdd (summing nodes), NMOS switches only, L of 0.5 um or more on the signal. The track switches are 1 um long, because the threshold at 0.5 um left 94 mV of overdrive. Switches with both terminals at vcmx are 0.13 um long.
     - ``switch`` bench at every corner (row switch_overdrive); every whole-filter row at the slow corner.
   * - 2
     - A newest tap of k(B + FB) on the output integrator gives a spread of 419 to 594 and 19 to 23 pF in all.
     - blocks the design
     - FB damping alone; Y carries only z^0 (3.6 fF) behind (1 - z^-3); X carries z^-1 to z^-6 at equal swing.
     - tests/test_solver.py (poles, zeros, sizes, spread 230, 10.2 pF in all, cell file equal to the solver); dc_gain.
   * - 3
     - hold falls on the edge where the sample-and-hold starts to track, so the next stage samples a moving output.
     - misses step, dc_gain, offset
     - hold is high in h0 and h1 and falls at the start of h2; the sample-and-hold tracks from h3.
     - tests/test_sequencer.py (hold falls half a period before tracking); the run bench reads samples after the fall of hold.
   * - 4
     - An alias fit over 20 samples just after reset reads 44.8 to 74.4 dB on an ideal prototype.
     - misses function rows
     - 64 fitted samples that start 60 output samples after the reset ends. A start 50 samples after it moves the prototype's figure by 0.004 dB but the transistors' by 0.1 to 0.5 dB (second review, row 1), so the fit keeps 60.
     - tests/test_measure.py (prototype with the bench's timing, tone of known attenuation, garbled record).
   * - 5
     - A final value from samples 32 to 36 lets a slow tail pass; the start-up budget left out synchronisation and latency.
     - false pass
     - Final value from samples 45 to 52, with the step after sample 52; start-up budget 1 + 6 + 1 + 20 of 32 output periods. The window was 65 to 80 until the run of f195864 showed every corner within 0.01 %FS of that mean from sample 45 on; it moved earlier to save CPU time, so a tail slower than about 20 output periods is caught only in part.
     - tests/test_measure.py (tail of 20 output samples must fail); enable_settling at every corner.
   * - 6
     - Sampling-edge skew from flop and route delays is invisible in co-simulation; 100 ps on z^-3 leaves 50.5 dB.
     - misses function on silicon
     - Every tap samples through one identical NOR gate on the clock in the phase driver; the sequencer's outputs change half a period or a whole period before the sampling edge.
     - The ``tap`` bench compares the charge every tap delivers against a sine at the alias frequency, so a tap that samples late shows as a phase difference (row tap_spread). ``make skew``: 60.4 dB with equal delays and 50.4 dB with +/-50 ps at tt. The model's skew term comes with the model (pending row skew_model_term).
   * - 7
     - The OTA current for tau = 2.2 ns with real loads exceeds the 1.5 mW design point.
     - margin on power_burst
     - tau budget 3.3 ns, design point 1.3 mW.
     - power_burst and power_monitor; the stability rows.
   * - 8
     - With about 730 MOSFETs at 1 to 2 CPU s a master cycle, the offset runs dominate CI.
     - margin on the 30 minute aim
     - Offset bench of 35 output samples, read from sample 32; the CPU time of every run is printed by CI.
     - CPU time of every bench, recorded in the README.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 1
     - At 1.08 V and 105 C a full-scale output reaches 0.228 V, below the 0.31 V the NMOS output stack needs when hot.
     - misses gain on peaks
     - Still open. The OTA's stack margin was measured at -25 mV at the fast corner and -1.4 mV at the slow one. A common mode that rises with temperature has not been built.
     - pending row ``decimator:crossing_hot_low_supply``.
   * - 2
     - The sample-and-hold flip switch opens on the edge at which the next stage samples.
     - error near 9 mV
     - The flip switch opens about 1.5 ns after hold falls (a fixed delay in the phase driver). The bench reads each sample from the next stage's capacitor after its switch has opened.
     - run bench (step, dc_gain); tests/test_sequencer.py.
   * - 3
     - Counting samples by hold pulses lets a long reset pass enable_settling.
     - false pass
     - Sample n is read in the n-th output period after en rises, by time; a period without a hold pulse is a missing sample and fails. hold stays low through synchronisation and reset.
     - tests/test_measure.py (samples by output period); enable_settling.
   * - 4
     - The power-down current leaves out the sequencer, whose clock keeps running with en low.
     - false pass
     - The phase driver's clock is gated with the sequencer's awake line. The co-simulated sequencer still sees the clock, so its current is not in the run bench; its own clock gating and the flow's power report come with the flow.
     - pending row ``decimator:sequencer_power_down``.

Repairs after the first whole filter
------------------------------------

Figures marked (f195864) are from the sign-off run in a clean clone of commit f195864; the others are from the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 1
     - The alias tone leaked through the tap switches: 37.5 dB at tt.
     - misses function rows
     - The track switch's channel charge pushed the floating plates below ground, so the plate switches leaked. Track gates open slowly, plate switches are 0.13 um long, track widths are matched in the tap bench. The same mechanism was later found in the coupling branches and the sample-and-hold at the fast corner, whose track gates now release slowly too (see row 10).
     - ``tap`` bench (row tap_spread, 1.86 % before and 0.084 % after at tt in the burst range (f195864); open at the other corners and in the monitoring range); function_tt and function.
   * - 2
     - vcmx and vcmo were dividers that their switched loads pumped, up to 0.55 V at slow.
     - misses enable_settling
     - Buffered references, 6 pF and 3 pF decoupling, plate switches at vcmx shortened. The references still move by 10 to 67 mV after the release.
     - ``bias`` bench (row reference_startup); run bench (rows enable_settling and reference_error, the second open).
   * - 3
     - Every monitoring-range run stopped with a collapsed timestep.
     - no figure in that range
     - The clock source dropped breakpoints at some rising edges, so the solver stepped across the edge. A guard source marks every edge.
     - run and offset benches in the monitoring range, every run completing.
   * - 4
     - The bench's next stage added its own switch charge to every sample.
     - dc_gain error near 0.18 dB
     - The next stage samples on its bottom plates, and the sample is read across its capacitors (benches/next_stage.spice).
     - run, alias and offset benches.
   * - 5
     - The sample-and-hold's OTA runs open-loop twice a frame.
     - output rail excursions
     - The output short is driven by the complement of the flip line from the flip delay line, so it parks the outputs at vcmo whenever the flip is open. No device is added.
     - ``sample_hold`` bench, full-scale steps from a source like OA2's output, both ranges (rows sample_hold_parking, sample_hold_summing and sample_hold_error; the last is open at the fast corner in the monitoring range).
   * - 6
     - The OTA bias lines floated with en low, and the clock kept running in power-down.
     - power-down current
     - Bias lines pulled to vdd with en low. The phase driver's clock passes a NAND with the sequencer's awake line, which follows en. The run bench lets en fall after the step response and reads the current from about 21 periods later.
     - run bench (row powerdown_current); ``bias`` bench; pending row ``sequencer_power_down`` for the co-simulated sequencer.
   * - 7
     - Switch classes outside the switch bench; CMFB phases overlap; OTA output stack margin negative.
     - headroom at slow
     - The switch bench covers the sample-and-hold and CMFB switches. The CMFB switches are 0.3/0.25 um on the plates and 0.5/1 um on the outputs, whose gate follows cmfb2 through 25 kOhm. Each CMFB phase waits for the other through two delay stages. The output stack has wide 0.5 um sinks, 80/0.3 um cascodes, a diode sink replica and a self-cascode fold-node target. The stack's margin is still negative at the fast corner in the monitoring range and at 1.08 V and 105 C.
     - ``switch`` bench (row switch_overdrive); ``cmfb_phase`` bench (row cmfb_gap); ``stability`` bench (rows output_stack and output_stack_hot_low_supply, both open).
   * - 8
     - Decks run by no row; a fault patch comment that claimed a false value.
     - rot
     - bias_dc and bias_enable became the ``bias`` bench, tap_delay was removed (it measured the voltage across a tap, not its charge), the patch comment is gone. ota_step, phase_stage and sample_hold_tran became benches with rows of their own.
     - ``ota_step`` (rows ota_settling and ota_slew), ``phase_stage`` (row retime_skew) and ``sample_hold`` benches.
   * - 9
     - The whole CI took 414 CPU minutes.
     - CI on 2 cores
     - Shorter run bench (the step after output sample 52), one dump gate for copies that dump together, and the extracted integrator simulated with its fingers merged. The offset bench now reads later (row 11), which costs more.
     - .ci/run prints every bench's CPU minutes; pending row ``ci_cpu_budget``.

Corners, mismatch and the drawn integrator
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 10
     - DC gain +0.56 dB (burst) and +0.94 dB (monitoring) at the fast corner (f195864).
     - misses dc_gain
     - Substitution runs put the loss in the coupling branches: the track switch's fast release displaced the floating plates and the hot plate switches leaked. Their track gates now fall over about a nanosecond (track_release).
     - ``tap`` bench with both branches sampling a held level (row branch_gain); run bench at the fast corner (dc_gain).
   * - 11
     - The offset bench read samples 17 to 24, before the loop had settled.
     - false pass
     - It reads samples 32 to 35, where the settling row holds. A slow tail after enable leaves that reading up to 12 % above the settled offset (second review, row 1; pending row ``offset_settling``).
     - offset bench (row offset); tests/test_benches.py.
   * - 12
     - Design-review finding 6: sampling-edge skew.
     - misses function on silicon
     - ``make skew`` runs the alias bench twice at tt with every tap's bottom line delayed, once with equal delays and once with +/-50 ps (as simulated -57 to +51 ps, fixed pattern). 60.4 dB with equal delays, 50.4 dB with skew. The model's skew term comes with the model.
     - ``make skew``; pending row ``skew_model_term``.
   * - 13
     - The integrator is drawn: kit PCells, common-centroid D array with a dummy ring, common-centroid input pair.
     - section 3 of the plan
     - DRC clean, LVS match, pm_drawn 74.0 to 81.6 deg on the merged netlist. Every whole-filter row runs on its extraction. A drawing slip (D dummies left without their plate ties) is caught by LVS.
     - ``signoff run signoff/integrator_d.toml``; layout fault ``tests/faults/integrator_d_dummy_tie.patch``.
   * - 14
     - The extraction held about 48 fF from each output to its summing node, in parallel with D.
     - step error 0.72 %FS
     - The output and summing-node trunks are kept apart, the dummies are tied to vss through a shield line, and the output buses run under grounded bands where the summing-node straps cross them. 4.7 fF of wiring is left a side, besides what Magic reports between the plates of the units.
     - run bench (row step); ``signoff run signoff/integrator_d.toml``.
   * - 15
     - Crossings of the ranges: every short bench at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V.
     - headroom and leakage
     - Run once with ``make crossings``. The misses there are listed in the README and signoff/pending.
     - ``make crossings``; pending row ``crossing_runs``.
   * - 16
     - The output offset in the monitoring range read a sigma of 10.4 mV (9fde69b).
     - misses offset
     - Substitution with the mismatch draws of one group switched off put it in OA1's gain-boost amplifiers, whose offset moved the fold nodes while the sinks sat near triode. The repaired output stack holds the fold nodes higher, the boost amplifiers are larger, the sinks wider, and the sink replica is held at the fold-node target by a small amplifier. The OTA's input offset (1.33 and 1.70 mV sigma) is still above the plan's 1 mV.
     - ``ota_offset`` bench (row ota_offset, open); offset bench (row offset).
   * - 17
     - DC gain +0.36 dB at the fast corner in the monitoring range once the OTA's gain there rose from 37 to 65 dB.
     - misses dc_gain
     - Substitution runs put it in the coupling branches. Their track switch pushed the floating plates below vcmx, where the plate switches leak at 105 C. Each branch now lifts its plates through a small capacitor once the track switch is off.
     - tap bench (branch_gain) and run bench at the fast corner (row dc_gain).
   * - 18
     - en falling 0.17 periods into a hold pulse ended it, and the next stage held a sample 5.4 %FS off (tt, burst, d7db64e).
     - invalid sample
     - The pulse runs to its end, and the bias and clock follow the sequencer's awake line.
     - run bench (last_hold_width, last_hold_sample); tests/test_sequencer.py.

Second review of the filter over corners
----------------------------------------

The filter of commit d392432 was reviewed again by reading its sources and by diagnostic runs on copies. Rows 1 to 4 are repaired in the sources; rows 5 to 10 and the lesser findings stand in signoff/pending until the margin work that repairs them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 1
     - The whole CI took 6586 s of the 7200 s allowed, about 1100 CPU minutes.
     - CI fails to land
     - KLU in the whole-filter decks and one job a core. chgtol 3e-14, trap integration and the guard's removal failed a 110-period test against reltol 2e-4 at every corner in both ranges and are not used. The shorter records (the alias fit from 50 samples after the reset, the step record to sample 80) moved the alias figure by 0.1 to 0.5 dB and the DC gain by up to 0.06 dB on transistors, and long offset runs showed the offset still moving at samples 32 to 35, all from one slow tail after enable, so every record keeps its length (Design failures, sections "Solver and sequencer settings that did not hold" and "Records read before the filter has settled").
     - .ci/run prints each bench's minutes, the CPU total and the wall time; pending row ``ci_cpu_budget`` while the total is over 240 CPU minutes.
   * - 2
     - Estimated wire loads several times smaller than the drawn integrator's.
     - optimistic figures
     - Every schematic block and top-level bus carries estimates from the extraction (cells/ota_wiring.spice, the trunks of integrator B and the sample-and-hold, the buses in cells/decimator.spice). OA2 and the sample-and-hold OTA run at 25 uA in the burst range to keep their slew.
     - every row of ``signoff run signoff/decimator.toml``; ``ota_step`` (rows ota_settling and ota_slew).
   * - 3
     - pm_drawn simulated the per-finger netlist, with 20 and 50 fF added, and ``--at fast=0,1`` failed.
     - margin misread by 2 deg
     - The integrator's configuration names the merged netlist, the hold network adds nothing, and fast is read as a number.
     - ``signoff run signoff/integrator_d.toml`` (row pm_drawn); tests/test_integrator_pm.py runs both netlists.
   * - 4
     - The taps leak the 380.6 kHz tone at 105 C in the monitoring range, -52.3 dB of third-order product at full scale.
     - margin on alias_model
     - Every tap lifts its floating plates through a MIM from a low-threshold NOR of its track and dump gates, from the opening of the track switch to the dump, and each copy tracks only in its bottom-plate window (Design failures, Tap plates leaking at 105 C). ``make monitor_alias`` reads -64.2 dB for the image and -92.3 dB for the product on 448091d. The burst-range spread stays open.
     - ``tap`` bench at half and full scale (rows tap_spread and branch_gain); ``make monitor_alias``; pending row ``decimator:spec:tap_spread``.
   * - 5
     - The CMFB guard waits on transistor delays while the output-switch gate is slowed by rhigh: cmfb_gap -146 ps with ff transistors and wcs passives.
     - CMFB charge on vcmfb
     - Open.
     - pending row ``cmfb_gap_crossed``; ``make crossings`` still has no crossed-passive corner.
   * - 6
     - In power-down the bias cell sinks the 10 uA of ibias, which the bench does not count, and the idle stacks' lifts stay on.
     - false pass of powerdown_current
     - Open.
     - pending rows ``powerdown_bias_pin`` and ``bias_power_down_leakage``.
   * - 7
     - 11 pF of reference decoupling and still 8 to 22 mV of reference error.
     - misses reference_error
     - Open.
     - pending rows ``decimator:spec:reference_error`` and ``capacitance_total``.
   * - 8
     - The drawn integrator's summing-node and output trunks run side by side with no grounded trunk.
     - OA1 slower when drawn
     - Open.
     - pending rows ``drawn_shields`` and ``drawn_settling``.
   * - 9
     - The drawn integrator's matched devices are mirrored, not common-centroid.
     - offset from gradients
     - Open.
     - pending row ``drawn_matching``.
   * - 10
     - The fraction cells sit outside the dummy ring, and 17.9 fF of output-to-summing-node coupling adds to each D.
     - pole term 1.2 % low
     - Open.
     - pending row ``drawn_fraction_cells``.
   * - 11
     - The Y tap's switches and the sample-and-hold's output short are outside the switch bench; no row for the PMOS output stack; no stability row for the reference buffers, the replica amplifier and the gain-boost loops; reference_startup does not check that the references stay within 10 mV.
     - rows missing a class
     - Open.
     - pending rows ``switch_classes``, ``output_stack_pmos``, ``stability_loops`` and ``reference_stays``.
   * - 12
     - The crossing_runs item said that passives against transistors cannot run, and make crossings leaves out cmfb_phase and ota_offset.
     - stale record
     - The item now says that such a crossing can run in a configuration with a crossed corner and has not been run.
     - pending row ``crossing_runs``.
   * - 13
     - The output noise has no estimate, 60 to 80 uV from one OTA's .noise and kT/C.
     - stretch row unmeasured
     - Open, with the model.
     - pending row ``noise_stretch``.

