Design failures
===============

Each entry is a failure met while the first whole filter was brought up, with its cause and the fix that is now in the sources.

Sequencer phases lost in co-simulation
--------------------------------------

With one 64-bit output port, the sequencer's phases above bit 31 never reached ngspice, and a transient stalled whenever one of bits 28 to 31 changed. The Icarus bridge of ngspice 45 (d_cosim with simulation="ivlng") passes only the low 32-bit word of a port. The sequencer now has two 32-bit output ports, phase_high and phase_low, which the benches map high word first.

Phase driver without a supply
-----------------------------

Every gate of the phase driver stayed at 0 V in the whole filter, while the same cell worked alone. The phase driver has 125 ports, and with a global parameter named vdd (which the sign-off header defines) ngspice's numparam replaced the late port name vdd by the literal node ``{vdd}`` inside the cell. The supply ports now come first in the port list of the phase driver.

Inline comments rejected
------------------------

A deck stopped at parse time ("; sign expected") because the driver stages carried comments after a semicolon, which ngspice accepts only in its HSPICE compatibility mode. The sign-off start-up file does not select that mode, so those comments now stand on their own lines.

Common mode not settled after reset
-----------------------------------

The OTA outputs started near 1.06 V and took 30 master periods to reach vcmo, so the integrators left reset with their summing nodes more than 0.2 V off vcmx. The switched-capacitor common-mode feedback was refreshed once per output frame. The refresh and sharing phases now alternate every half period (cmfb1 with the clock high, cmfb2 with it low), gated by the sequencer while it runs.

Integrator states jumped at the end of each phase
-------------------------------------------------

At the end of phase A the output of OA1 stepped by 1.2 % of its value, and at the end of phase B the output of OA2 by 1.85 %. The DC gain came out 1.4 dB high and the step overshot by 17 % instead of 5 %. The A, C and sample-and-hold branches sampled on the clock edge, about 0.5 ns before the integrators' input switches opened (those followed the sequencer's own delay), so the signal-dependent charge of the 12 um branch switches reached a summing node that was still connected. Every integrator input switch now opens on the clock edge through an AOI gate, the branches sample one short delay later, and the output side of FB opens after its summing-node side.

Taps tracking with different delays
-----------------------------------

The first alias runs gave 38.9 dB. All tap switches had one size, so a 6.5 fF tap tracked the input through the same resistance as an 81 fF tap and lagged the 13.7 MHz alias tone by a different RC delay, which acts as a different sampling instant. The switch widths were then scaled with the tap capacitor until an AC deck showed equal delays of the voltage across every tap. That deck measured the wrong quantity (see the next entry) and is removed.

Taps leaking the alias tone through their plate switches
--------------------------------------------------------

The alias rejection stayed at 37.5 dB at the typical corner after the delays matched. Substitution runs of the whole filter put the leak in the X taps' track and bottom-plate switches together. The tap bench (benches/tap.sp) samples a sine at the alias frequency with one copy of every tap size and its own gate drivers, and fits the charge each tap delivers into a virtual ground. With the taps as they were, the charge gains at the alias frequency differed by 1.86 % in the burst range and 4.11 % in the monitoring range at the typical corner (sign-off simulation of the tap bench on commit e12f8d1's cells), while their voltages agreed within 11 ps. When the 2 um track switch opened, its channel charge drove the floating pair of plates down by about 0.3 V and the bottom plate below ground. The bottom-plate and dump switches on that plate then conducted in subthreshold until the dump, and the charge they leaked depended on the signal. Where the plate did not dip, the bottom-plate switch's resistance times the plate's own parasitic capacitance, which does not scale with the tap, still shifted the sampled charge by up to 60 ps.

The track switches now open through a weak pull-down in the phase driver (track_gate), so their channel charge drains into the input, and the plates stay near 0.16 V. The bottom-plate and dump switches are 0.13 um long, the left-plate short is a small device, and every track switch is 1 um long with its width set in the tap bench. The bench reads 0.031 % at the typical corner in the burst range against the plan's 0.1 %. The 6.5 fF tap, whose plate switches cannot shrink with it, stays 85 ps early at the slow corner and 35 ps late at the fast corner, and its leakage over the long monitoring-range waits moves its gain (see signoff/pending).

Transient benches ran twice
---------------------------

Each transient bench took twice the expected CPU time. In batch mode ngspice runs the .tran card again after a .control block that already contains run, and the second run starts a co-simulation that can no longer be restarted. The control blocks now end with quit.

Power-down current of 10 uA
---------------------------

The run bench reported about 10 uA with en low. The bench's 10 uA reference was fed from the same source as vdd, and the bias cell sinks it to ground in power-down. The reference now has a supply of its own in the bench.

Whole-filter runs too slow for the CI budget
--------------------------------------------

The first typical run took 8.9 CPU seconds a master period, about 480 time points each. With XSPICE devices present ngspice lowers trtol to 1. The sign-off options now set xtrtol=7 and reltol=1e-3, which gave 2.6 CPU seconds a master period. The phase driver was also cut from about 390 to about 200 MOSFETs, with active-low sequencer outputs driving single inverters and one NOR gate for each tap's sampling edge.

References pumped by their switched loads
----------------------------------------

vcmx and vcmo were resistive dividers of about 33 kOhm with 1 pF in the burst range, and they fed only switched capacitors, so the charge those loads moved set their average. At the slow corner vcmx rose to 0.55 V for about 40 periods after en, which put the enable settling at 1.86 %FS. Each reference now comes from a single-stage buffer with a PMOS pair, whose decoupling capacitor (6 pF on vcmx, 3 pF on vcmo) is its dominant pole. Its current is mirrored from ibias and scales with the range. Most of the charge still moved through vcmx at each clock edge came from the coupling branches' 12/0.6 um plate switches, whose channel charge crossed vcmx at every edge. Those switches and the sample-and-hold's plate switches, whose terminals sit at vcmx, are now 0.13 um long with the same resistance.

Monitoring-range runs stopping with a collapsed timestep
--------------------------------------------------------

Every monitoring-range transient at the typical and slow corners stopped at a rising clock edge with a timestep near 5e-20 s. The clock's pulse source dropped the breakpoint at the end of its 100 ps rise at some edges, the same edges at every corner, so the solver stepped across the whole edge (4.3 ns at 85.94 us at the typical corner). Newton diverged on that step to node voltages near 1e20 V, and the PSP model then returned a NaN, which every shorter retry inherited. The review's substitution runs had moved the failure only because they moved the timepoints. A second pulse source in every transient bench now puts breakpoints 30 ps and 70 ps into each rising edge, and the monitoring-range run bench completes at all three corners.

Solver and sequencer settings that did not hold
-----------------------------------------------

KLU saved about 6 % on a whole-filter run but made the bias bench sixty times slower in the burst range, with a fifth of its timepoints rejected, so the short benches use the default solver and only the whole-filter decks select KLU (see below). A sequencer output delay of 200 ps instead of 1 ns stopped alias runs with "time reversal in Icarus Shim VPI" after rejected timesteps, so the co-simulation keeps 1 ns.

Every candidate for a cheaper whole-filter run was held to one test: the output samples of a 110-period run (the run bench cut after 35 output samples, +150 mV held through enable) against the same run at reltol 2e-4, at every corner in both ranges. The decks were made by ``signoff sim`` of the run bench on commit 6447553, which carries the estimated wire loads, and run alone with ngspice outside the project. The table gives the largest difference over the 27 samples that each run holds.

.. list-table::
   :header-rows: 1

   * - Settings
     - tt, burst
     - tt, monitoring
     - slow, burst
     - slow, monitoring
     - fast, burst
     - fast, monitoring
     - CPU against the present settings
   * - present (gear, reltol 1e-3, xtrtol 7, guard source)
     - 0.257 mV
     - 0.284 mV
     - 0.120 mV
     - 0.171 mV
     - 0.274 mV
     - 0.483 mV
     -
   * - KLU
     - 0.257 mV
     - 0.284 mV
     - 0.120 mV
     - 0.172 mV
     - 0.274 mV
     - 0.482 mV
     - factor and solve 4.5 % of the load time instead of 10.7 %
   * - chgtol 3e-14, KLU
     - 0.339 mV
     - 0.451 mV
     - 0.349 mV
     - 0.459 mV
     - 0.214 mV
     - 0.746 mV
     - about 30 % less
   * - chgtol 3e-14, KLU, no guard, abstol 1e-10
     - 0.602 mV
     - stopped after 11 samples
     - 0.525 mV
     - 0.736 mV
     - 0.309 mV
     - 1.246 mV
     - about 40 % less
   * - the same with trap integration
     - 0.913 mV
     - 1.110 mV
     - 0.257 mV
     - stopped after 6 samples
     - 0.866 mV
     - 2.135 mV
     - about 55 % less

Over 110 periods even the present settings sit 0.12 to 0.48 mV from the reltol 2e-4 run, more than the 0.09 mV seen over 44 periods, so no setting met a bound of 0.1 mV. KLU is kept in the whole-filter decks only, because its samples differ from the present settings' by 1 uV at most at every corner in both ranges. chgtol 3e-14 doubles the distance in five of the six cases and is not used. Without the guard source, a monitoring-range run stopped with a collapsed timestep at tt and at the slow corner, so the guard stays. The runs side by side on 8 cores here cost 3 % more CPU each than one run alone (eight copies of a 44-period run, 81 s alone and 81 to 84 s each side by side), so the sign-off keeps one job a core.

Records read before the filter has settled
------------------------------------------

The offset bench read the mean of output samples 32 to 35. Two mismatch samples in each range at tt, run to sample 80 (``signoff sim`` of a copy of commit 59f9849 with the record lengthened), settled at -3.27 to +2.83 mV, and samples 32 to 35 read 3.2 to 12.3 % more in magnitude. The output approaches its offset with a tail of about 0.905 an output sample in both ranges, far slower than the loop's own poles (0.84), and vcmx and OA1's common-mode control show the same tail (a run with those nodes saved). A fit of the loop's pole pair over windows ending by sample 29 missed by 7 to 34 %, and fits with a third, free pole gave 0.4 to 56 % over windows ending by sample 35, while the mean of samples 60 to 63 came within 0.2 to 0.8 % of the mean of samples 65 to 80. Reading there adds 84 master periods to each of the 40 offset runs. With the tap lifts (see Tap plates leaking at 105 C) every whole-filter period costs about 17 % more (a 44-period run at tt, 128 against 109 CPU s), and from the runs here the sign-off would then take about 75 minutes on 8 cores, so the bench still reads samples 32 to 35 and the row's figure stands that far above the settled offset (pending row ``offset_settling``). The tail's source, charge that the filter moves through vcmx and the summing nodes' common mode after the release, belongs to the reference repair that reference_error asks for.

The same tail follows the step of the run bench and stands under the alias fit. Both benches were run at every corner on a copy of commit 7e3ce97 with their earlier, longer records (``signoff sim`` of run and alias), and each figure was read from the same record both ways. Ending the step record at sample 80 instead of 92 moved the DC gain by -0.016 to +0.060 dB and lowered the step error by 0.01 to 0.24 %FS (0.335 against 0.395 %FS at the slow corner in the burst range), and starting the alias fit 50 instead of 60 samples after the first hold moved the rejection by +0.29, -0.46 and +0.11 dB at fast, slow and tt. Neither shortening is used, so the run bench keeps 92 samples and the alias fit starts 60 samples after the first hold.

Wire loads of the drawing
-------------------------

The extraction of the drawn integrator gave about 170 fF a summing node and 200 fF an output in the differential half-circuit, against the 20 and 30 fF that the schematic blocks carried. Every block that stays schematic now carries estimates taken from that extraction: integrator B the same trunks as D (42 fF to vss and 64 fF across a summing-node pair, 77 and 60 fF an output pair), the sample-and-hold its summing-node trunks scaled by capacitor area, and the schematic OTAs each inner net's extracted capacitance (cells/ota_wiring.spice, connected by hierarchical node names because the OTA schematic is also the drawn integrator's LVS source). The top level carries a bus as long as one of D's trunks for each summing-node pair and output pair between blocks, 99 fF on each bias line and reference, and 12 fF on each phase line. The whole filter at the slow corner in the burst range then read a DC gain of -0.18 dB (against -0.13 dB) and a step error of 0.52 %FS (against 0.39 %FS). The OTA in OA2's network, now with 340 fF of summing-node and 400 fF of output wiring a side, slewed at 52.6 V/us at the slow corner against the plan's 60 V/us.

With those loads the sample-and-hold bench stopped at its first time step at the slow corner in the burst range ("timestep too small" at 0.2 ps). Removing any one wiring capacitor, or moving the first clock edge by 1 ps, let it run, so the failure sat at the operating point and not in the circuit. The bench started from nodesets on the OTA's outputs, cascode gates and fold nodes. Without them the operating point converges at every corner in both ranges, the first step passes, and the bench reads as before (sample_hold_error 0.42 to 2.07 mV).

Sample-and-hold OTA without feedback
------------------------------------

The output short of the sample-and-hold followed the bottom-plate phase, so it opened at the sampling edge at the end of h4. From then until the flip closed in h0, and from the flip opening in h2 until tracking in h3, the OTA had neither feedback nor a clamp, and its floating summing nodes carried whatever the track and flip switches left on them. In the sample-and-hold bench (benches/sample_hold_tran.sp, full-scale steps from a source like OA2's output) the outputs left vcmo by up to 358 mV while the flip was open in the monitoring range, where each open stretch lasts about half a period of 868 ns, and by 143 to 163 mV in the burst range. The short is now driven by the complement of the flip line, taken from the inverter inside the flip delay line, so it is closed whenever the flip is open and no device is added. At the start of hold the short opens about one inverter delay before the flip switches conduct, while the OTA's inputs are still balanced, and at the end of hold the short closes as the flip switches open. The outputs now stay within 41 to 69 mV of vcmo while the flip is open, at every corner in both ranges (row sample_hold_parking, 100 mV).

The summing nodes still fall by about 0.2 V when the track switches open at the end of h4 and when the flip switches open in h2, because the channel charge of those 10 um switches lands on a floating pair of plates with little capacitance to ground. The drop is common to both sides, and in the bench the nodes stay at least 48 mV above ground (row sample_hold_summing).

DC gain high at the fast corner
-------------------------------

At the fast corner the DC gain read +0.56 dB in the burst range and +0.94 dB in the monitoring range against +0.29 dB. Substitution runs of the burst-range run bench at that corner (signoff sim on copies of commit d56156f), one class of switches ideal at a time, gave +0.60 dB with ideal tap switches, +0.25 dB with ideal sample-and-hold and integrator switches, and +0.08 dB with ideal coupling-branch switches. Within the branches, ideal track and short switches gave +0.04 dB. The tap bench then got both branches, sampling a held level as an integrator's output is held between the branch's sample and its dump. In that bench (commit 32223f6) at the fast corner branch A delivered 98.7 % and branch C 97.0 % of their charge in the burst range, and 95.2 % and 89.0 % in the monitoring range. Either ideal track switches or ideal plate switches restored 100 %, and a longer delay between the bottom-plate edge and the track edge changed nothing. This is the taps' old failure again: the 12 um track switch's channel charge pushed the floating plate pair down when it opened fast, and the 0.13 um plate switches, hot and fast, leaked from the displaced plate until the dump.

The branches' and the sample-and-hold's track gates are now released through a weak 0.5/0.5 um pull-down (track_release in the phase driver) over about a nanosecond, so the channel charge drains into the integrator's output. The branches deliver 99.9 % at the fast corner in the burst range and 99.8 % and 99.7 % in the monitoring range (row branch_gain), and the run bench at the fast corner reads -0.06 dB (burst) and -0.01 dB (monitoring) on the extracted integrator (signoff sim of commit dee1340).

Whole-filter runs slower on the extracted integrator
---------------------------------------------------

Magic writes one device a finger, so the extracted integrator held 173 MOSFETs where its schematic has 47, and a whole-filter alias run took about 45 % more CPU time. rawtide/fingers.py merges the fingers that share model, gate, bulk, length and drain-source pair into one multi-finger device with their widths, junction areas and perimeters summed, and keeps every wiring capacitor. The decimator configuration names that netlist as the integrator's own extraction, which sign-off compares with the schematic and with Magic's capacitance.

CMFB switches without overdrive
-------------------------------

The eight CMFB switches of the OTA were NMOS devices of 0.5/0.13 um, and on the outputs they reached -139 mV of overdrive at the slow corner and 28 mV at tt at vcmo + 0.15 V. At 0.13 um the threshold of sg13_lv_nmos is 0.15 to 0.25 V higher than at 1 um. The output switches (s2_out) are now 0.5/1 um (121 mV at slow), and the plate switches (s1_ref, s1_cm, s2_fb) are 0.3/0.25 um, probed at 0.37 vdd because vcmfb reaches 0.36 vdd at the slow corner (139 mV). Transmission gates were not used, since a PMOS with its well on vdd has negative overdrive over the whole signal range at the slow corner.

Output common mode moved by the CMFB output switches
----------------------------------------------------

With the 1 um output switches, the output common mode of a single OTA switching at 40.5 MHz sat 14.7 mV above vcmo at tt, against 3.8 mV before. The output switches opened before s2_fb, so the part of their channel charge left on the floating plate reached vcmfb through Cs. Their gate now comes from cmfb2 through a 25 kOhm rhigh resistor, so they open after s2_fb. With the final OTA the offset reads 1.8 mV at the fast corner, 6.0 mV at tt and 11.7 mV at the slow corner, and most of it at tt and slow is the replica offset described below (7 and 12 mV in an operating point). An 8 kOhm resistor left 13.9 mV at the fast corner.

Common-mode phases overlapping
------------------------------

cmfb2 rose at each falling clock edge one inverter delay before cmfb1 fell, because cmfb1 was gated by the inverted clock. Each phase now comes from a three-input NOR (guard_gate) whose third input is the other phase through two delay_short stages. One stage was not enough once the output switches had their slowed gate, which stayed above 0.4 vdd for 87 ps after cmfb1 rose at the fast corner. The cmfb_phase bench loads both phases with three OTAs and reads the least gap, counted to the slowed gate, as 81 ps at the fast corner, 253 ps at tt and 498 ps at the slow corner. Between the driver outputs the gaps are 306, 410 and 616 ps.

Fold node in triode in the monitoring range
-------------------------------------------

At full-scale swing the NMOS sink sat at 32 to 51 mV in the monitoring range (margin -45 to -105 mV), and the OTA gain fell to 37 dB at the fast corner. The replica cascode set the fold node from a stack whose drop scaled with the 32:1 bias current, and at 105 C the sink gate voltage (about 50 mV) lies below any usable fold-node target, so a cascoded replica cannot hold its own drain there. The sink replica is now a plain diode, and the gain-boost amplifiers take their target from a self-cascode of two 0.13 um devices (ync), whose high threshold keeps them out of subthreshold leakage at 105 C with 39 nA. The sinks are 0.5 um long with 300 squares a side and the cascodes 80/0.3 um, so both sit near the floor of their vdss. The stability bench reads 0.5 to 3.0 mV of margin in the burst range and 18 to 24 mV in the monitoring range at tt and the slow corner, and 64.7 dB of gain in the monitoring range at the fast corner.

Diode replica moving the output common mode
-------------------------------------------

The switched-capacitor CMFB holds the output common mode at vcmo plus the difference between vcmfb and nbias. With the diode replica below its saturation voltage at 105 C in the monitoring range, the sinks at nbias carried too much current, and an operating point with the controlled half at its needed gate voltage had vcmfb 40 mV below nbias. The fixed part of each sink is now a third and the controlled part two thirds, which brings this to 26 mV. The other cases read -1 to +12 mV.

Those 26 mV held the sample-and-hold's outputs 53 mV below vcmo while holding at the fast corner in the monitoring range, and the parked outputs then read 100.87 mV from vcmo against 100 (row sample_hold_parking). The replica now runs with its drain at the fold-node target ync, held there by a small amplifier that sets nbias, so it sees the sinks' own drain voltage. vcmfb - nbias reads -2.3 to -6.0 mV at every corner and range in the operating point of the ota_offset bench, and the parked outputs 68.8 mV at that corner.

Common-mode phase margin read as -276 degrees
---------------------------------------------

With the plate switches at 0.25 to 0.3 um, the stability bench gave -276 to -279 degrees of common-mode phase margin in the monitoring range at the fast corner. The open s1_ref leaks enough at 105 C to tie vcmfb to nbias in the static bench, so the common-mode loop gain is below 0 dB at 10 Hz and cph starts on the other branch. With the final sizes the loop crosses 0 dB at 1.8 to 4.2 MHz with 82 to 84 degrees of margin. The bench now wraps the margin into (-180, 180].

D enlarged by its wiring
------------------------

On the first drawn integrator the burst-range step error read 0.72 %FS at the typical and slow corners, against 0.08 to 0.11 %FS on the schematic, while the DC gain and the alias rejection held. Magic found 48.2 fF between outp and sump and 46.6 fF between outn and sumn beside the D units, which made D about 3 % large, and the solver's charge equations give 0.80 %FS of step error for that. The output trunks ran next to the summing-node trunks in the routing channel, the dummy ring was tied to the outputs, and the output buses lay under the summing-node straps. The outputs now run at the bottom of the channel, the dummies are tied to vss through a shield line between the output and summing-node risers, the output buses run on Metal4 under grounded Metal5 bands where the straps cross them, and the columns alternate between the sides. Magic now finds 22.2 and 22.1 fF, of which 17.5 fF a side is what it reports between the plates of the 61 units themselves (0.286 fF for a lone 4 x 4 um unit), so the wiring adds 4.7 fF a side (0.3 % of D). The step error reads 0.28 %FS at tt and 0.36 %FS at the slow corner in the burst range (signoff sim of the run bench on commit 8877f24). The block grew from 335 x 81 um to 344 x 98 um.

Monitoring-range offset from the gain-boost amplifiers
-----------------------------------------------------

The output offset in the monitoring range read a sigma of 10.4 mV over 20 mismatch samples in the sign-off run of 9fde69b, against about 3 mV in the burst range. The cause was found on the deck of one of those samples (-19.0 mV), run again with a copy of the kit's mismatch model, outside the project, in which every random draw is scaled by a factor per device class, block and device, so that a draw can be switched off without moving any other. With every MOSFET draw off the output read +0.1 mV, and the capacitor and resistor draws moved it by less than 0.1 mV. The integrator with OA1 held -17.3 mV of it, and within OA1 the two gain-boost amplifiers -16.4 mV. A 5 mV source in series with OA1's input, without mismatch, moved the output by -9.9 mV, so OA1's input offset reaches the output about twice.

In the monitoring range every device of the OTA is in weak inversion, where a current source's mismatch refers to the input by the ratio of its current to the input pair's. The boost amplifiers' own offset (about 6 mV sigma, mostly from their 1/1 um NMOS mirrors) moved the two fold nodes apart, and with the sinks near their triode edge the fold-node difference moved their currents. The repaired output stack raises the fold nodes in the monitoring range. A DC bench of one OTA (ota_offset, 20 samples) then read an input offset sigma of 1.6 mV in the monitoring range and 2.1 mV in the burst range, against 2.9 and 1.1 mV with the old stack, and 10 samples of the whole filter on the schematic integrator read a sigma of 5.5 mV in the monitoring range. With one group's draws switched off in that bench, the sinks and the boost amplifiers were most of what was left. The boost pairs are now 4/1 um with 1/2 um mirrors and 50 % more tail current, and the sinks 1.3 times wider, which reads 1.33 and 1.70 mV. Wider sinks would lower it further, but they must stay 0.5 um long, and at twice the width vcmfb falls to about 0 V at the fast corner in the monitoring range. The plan's budget of 1 mV for the OTA stays open (row ota_offset).

Planted OTA fault no longer caught
----------------------------------

The planted OTA fault drew the output load capacitors 4 um square instead of 16 um, and pm_hold caught it with the old OTA. With the repaired output stack and boost amplifiers, the hold-phase margin hardly depends on that load (70.8 deg at tt with the load at 1 um square, 74.5 deg with the design's), so the patch no longer failed its row, and it no longer applied after the OTA's lines moved. The planted fault is now the NMOS cascodes drawn 3 um long instead of 0.3 um, which gives 53.9 deg of hold-phase margin at every corner.

Coupling plates pushed below vcmx at 105 C
------------------------------------------

With the repaired OTA the DC gain read +0.32 dB at the fast corner in the monitoring range, against +0.29 dB. It had read -0.01 dB before, because the sample-and-hold then lost 2.5 % in its flip-around loop through the OTA's 37 dB of gain there. Substitution runs of the run bench at that point, one switch class ideal at a time, gave -0.04 dB with ideal coupling-branch switches, +0.13 dB with ideal switches in the output integrator, +0.18 dB with ideal sample-and-hold switches and +0.38 dB with ideal tap switches.

In the tap bench, with the branches fed through 30 kOhm and 1 pF, branch C delivered 98.67 % and branch A 99.36 % at that corner, and 99.89 and 99.94 % with the same transistors at 27 C, so the loss is leakage. A probe of the plates showed the cause. When the 12/0.6 um track switch opens, its gate overlap pushes the floating plate pair about 0.24 V down, which leaves the plates that sit at vcmx near 0.1 V. Their 0.13 um plate switches then have 0.23 V across them and leak over the 434 ns until the dump, more on the side that sits lower. An off switch at its own plate voltage leaks about 10 pA, which is harmless. The slow track release of the earlier repair (DC gain high at the fast corner) drains the channel charge into the source, but the part of the gate edge below the switch's threshold still couples through the overlap capacitance, and the OTA's higher gain since the OTA repairs let that loss show in the DC gain.

Each branch now lifts its left plates through a 1.5 um square cap_cmim from an inverter of the track gate, which fires once the track switch is off. The lift leaves both plates above vcmx, where the plate switches are off, and it moves no charge onto the branch capacitor, because the right plates' charge is kept until the dump and the left plates are shorted together there. The tap bench then reads 99.93 and 99.91 % at that corner, 99.96 and 99.94 % at tt in the monitoring range, and an unchanged branch A at the slow corner in the burst range (99.70 against 99.72 %). The run bench at the fast corner in the monitoring range reads +0.085 dB (signoff sim on the commit that adds the lift).

The X taps lose up to 1.1 % at that corner by the same mechanism (push 0.12 to 0.19 V), which is behind their spread there. A trial copy with a 1.14 um square lift on every tap read 99.96 to 100.09 % for the taps from 29 to 73 fF, but 100.66 % for the 6.5 fF tap and 101.9 % for the Y tap, since the smallest MIM of the kit lifts those too far, and the added load moved the 6.5 fF tap's delay by 76 ps at tt in the burst range. The taps got a lift of their own later (next entry).

Tap plates leaking at 105 C
---------------------------

At the fast corner in the monitoring range the tap bench read a spread of 1.40 % at half scale and 1.76 % at full scale, where the 24 fF tap delivered 98.27 % at a phase of +16.0 mrad, against -3.3 mrad at tt (`signoff sim signoff/decimator.toml tap --corner fast --at fast=0` on commit 36512f0, the first with the full-scale level). The loss grew faster than the signal, so it also made a third-order product of the alias tone.

Probes of the plates showed two causes. The track switch opens half a period after the sample, and by then the input has moved the floating bottom plates by up to 0.16 V at full scale. The track switch's charge then pushes the pair down by another 0.12 to 0.19 V, which left the bottom plates anywhere from 0.02 V to vcmx. There the 0.13 um plate switches leak about 1.6 nA per um of width with the plate at 0 V and 12 pA at 0.18 V, against about 1 pA above vcmx (DC sweep of one sg13_lv_nmos at ff, 105 C with its other terminal at 0.33 V), so the loss followed the slope of the input and had a large quadrature part. Besides, the copies of z^-2, z^-3, z^-5 and z^-6 tracked for up to two and a half periods before their bottom-plate window, and meanwhile their floating bottom plates followed the input below vcmx and leaked into the summing node. With the lift in place that was still 40 to 50 aC a dump for the 55 and 73 fF taps at ff, 105 C, 1.08 V.

Every tap now lifts its left plates through a cap_cmim driven by a NOR of its track and dump gates (lift_gate), sized per tap so that the bottom plates stay at least 0.1 V above vcmx at full scale at ff, 105 C, 1.08 V. The lift must fall as the dump starts. Kept through the dump like the coupling branches' lift, it left the small taps' left plates near 0.8 V, where the short no longer equalized them, and at full scale at the fast corner the 6.5 fF tap read 102.8 % and the Y tap 104.6 %. The NOR has a weak PMOS stack so that it fires only once the track gate is below about 0.4 V. A kick on an ordinary NOR fired while the track switch still conducted, drained part of the lift into the input at low input levels and widened the range of the 73 fF tap's bottom plates from 0.28 to 0.51 V. The sequencer now starts each copy's tracking together with the bottom-plate half of its window. The lift capacitors load the left plates while they track, so the track widths were set again, each tap's delay midway between the slow and fast corners in the burst range.

On commit c347e42, `signoff sim signoff/decimator.toml tap --corner tt,slow,fast` reads a spread in the monitoring range of 0.016 and 0.015 % at tt, 0.020 and 0.021 % at the slow corner and 0.093 and 0.095 % at the fast corner (half and full scale), and the 24 fF tap delivers 99.99 % at the fast corner. At ff, 105 C, 1.08 V (`--corner fast --at vdd=1.08`) it reads 0.112 and 0.121 %, because the 6.5 fF tap's minimum-width plate switches still leak in proportion to how far the input moved its bottom plates. The coupling branches stay within 0.66 % of the taps' mean. The burst range is not mended (see below).

Phase margin of the drawn integrator judged on another netlist
--------------------------------------------------------------

The row pm_drawn simulated Magic's netlist with a device a finger (237 MOSFETs), while every whole-filter bench simulates the merged one (49 devices). The same bench put OA1's crossover 6 to 10 % apart on the two netlists and its margin up to 2.2 deg apart. Runs that merged one group of fingers at a time place most of it in the NMOS output cascodes (twelve 10/0.3 um fingers a side). The kit's model gives both forms the same current, but near the operating point at tt each output sees 81 fF from the twelve fingers and 59 fF from one ng=12 device. The bench also loaded the hold network with the stability bench's 20 fF and 50 fF wire estimates on top of the extracted wiring.

The integrator's configuration now names the merged netlist as its own extraction, as the decimator's does, and the hold network gets no capacitor of its own. `make extract` takes that name out with -D merged=, because signoff extract hands back a cell's own extraction where one is named. pm_drawn on both netlists (signoff sim of commit 508adf9, burst range first):

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - slow
     - fast
   * - Merged (49 devices)
     - 80.7, 74.7 deg
     - 79.7, 74.0 deg
     - 81.6, 75.9 deg
   * - A device a finger (237)
     - 82.8, 74.7 deg
     - 81.7, 73.7 deg
     - 83.8, 76.5 deg

OTA slew short with the wire loads
----------------------------------

With the estimated wire loads on the schematic blocks and buses, the OTA in OA2's integrating network slewed at 53.1, 52.6 and 52.1 V/us at tt, slow and fast, against 60 V/us, where it had read 69.7 V/us at the slow corner without them (signoff sim of ota_step on 59f9849). That bench now carries 340 fF on each summing node and 400 fF on each output beyond the network's own capacitors. The OTA slews on fixed multiples of its bias current, so the added capacitance lowered the slew in proportion, while the settling time constant (2.59 to 2.72 ns) still met its 3.3 ns.

The OTA cannot change, because its schematic is also the LVS source of the drawn OA1. The burst stacks of the bias pins of OA2 and the sample-and-hold now have 40 fingers instead of 32, so those two OTAs run at 25 uA in the burst range, and OA1 keeps 20 uA. The monitoring stacks are unchanged, which makes those two pins 40:1 between the ranges. The slew reads 64.9, 64.4 and 63.4 V/us and the time constant 2.49, 2.62 and 2.38 ns at tt, slow and fast (signoff sim of ota_step on 234d4f7). Each of the two OTAs draws 433 uA instead of 347 uA at tt. The whole filter at tt in the burst range reads 1626 uW, a DC gain of -0.14 dB, a step error of 0.21 %FS and an enable settling error of 0.45 %FS, against 1419 uW, -0.14 dB, 0.25 %FS and 0.45 %FS before (signoff sim of the run bench at tt with fast = 1 on 234d4f7 and on 59f9849).

The higher current costs NMOS output-stack margin at full-scale swing, because the sinks' vdss rises faster than the fold-node target. The open-loop OTA of the stability bench reads +0.06, -2.7 and +6.1 mV at 25 uA at tt, slow and fast, against +4.5, +1.9 and +5.1 mV at 20 uA, and its DC gain at that swing falls by about 1.5 dB to 62.1 dB at tt. Interpolated between the two currents, the slew needs about 23.5 uA at the fast corner and the output stack allows about 22 uA at the slow corner, so no bias current alone meets both rows, and the output stack stays open (see below). The phase margins of the OA2 and sample-and-hold cases moved by 0.6 degrees at most, and the sample-and-hold bench still meets its rows with at most 2.17 mV of held-sample error.

Planted OTA fault escaping pm_hold
----------------------------------

With the wire estimates in the stability bench's hold networks (340 fF on each summing node and 400 fF on each output, where 20 and 50 fF stood before), the planted OTA fault (NMOS cascodes drawn 3 um long) left the hold-phase margin at 62.3 deg at the slow corner, above its 60 deg row, so the patch no longer failed its row (signoff sim of the stability bench on a patched copy of commit 246a8f6). The same slip makes the OTA in OA2's network settle with a time constant of 3.84, 3.84 and 7.03 ns at tt, slow and fast against 3.3 ns, and slew at 31 to 38 V/us (signoff sim of ota_step on the same copy), so the fault now names the row ota_settling.

Hold cut short when en fell
---------------------------

When en fell inside a hold pulse, hold fell with it, and the next stage took a sample that the sample-and-hold had not settled. The sequencer cleared its launch flops, the hold bit among them, asynchronously as en fell, and en also removed the OTA bias and stopped the phase driver's clock at that moment. In the run bench at tt in the burst range, with en falling 0.173 master periods after a hold pulse rose, the pulse lasted 0.220 periods and the next stage held -115.0 mV where its sample before held -147.3 mV, an error of 5.39 % of full scale (signoff sim of the run bench on commit d7db64e).

The hold bit now has a flop of its own that only a clock edge clears, so a pulse in progress runs to the rising edge that ends it. The sequencer's awake line, high while en is high, while a hold pulse runs and for half a period after it, powers the bias and gates the phase driver's clock in place of en. The same run on the repaired sources reads a pulse of 1.000 periods and -146.96 mV against -147.33 mV (0.06 %FS), and its DC gain, step error and enable settling moved by less than 0.001 dB and 0.001 %FS. The Icarus trace in tests/test_sequencer.py drops en at ten phases of the frame and checks that every pulse in progress lasts one period and that awake outlasts it by half a period.

Open failures
-------------

These are not mended yet and stand in signoff/pending.

The tap spread in the burst range reads 0.123 and 0.161 % at tt, 0.353 and 0.204 % at the slow corner and 0.278 and 0.291 % at the fast corner (half and full scale, commit c347e42), against 0.1 %, which allows about 12 ps between tap delays at 13.7 MHz. The tap delays lie 14 to 41 ps apart at the corners, most of it in the 6.5 fF tap, whose switches and 3 fF wiring cannot scale with its capacitor, and the track sizes can only centre each tap between the corners.

The references still move by about 8 to 18 mV after the integrators' release, against 5 mV (clean-clone run of 6a20c3d). The buffers come up within 6 master periods, and what remains is the charge that the filter's switches move through vcmx at each clock edge.

At full-scale swing the OTA output stack has -16.8 mV of margin in the monitoring range at the fast corner, where the fold-node target (0.12 V) sits below the sink's vdss. With fast transistors at 1.08 V and 105 C the margin is -73 mV in the burst range and -34 mV in the monitoring range. At the 25 uA of OA2 and the sample-and-hold the burst range also misses at the slow corner (-2.7 mV), and reads -79 mV at 1.08 V and 105 C. Two stacked NMOS devices cannot be saturated there, because vdss of sg13_lv_nmos does not fall below about 4.2 kT/q (0.135 V at 105 C), so the stack needs at least 0.27 V against a low output peak of 0.228 V.

The OTA's input offset reads a sigma of 1.33 mV in the monitoring range and 1.70 mV in the burst range, against the plan's 1 mV (see the monitoring-range offset above).

The CI run is over its budget of 240 CPU minutes for a 2-core machine: 412 CPU minutes and 52.5 minutes on 8 cores in the clean-clone run of 6a20c3d. The OTA repairs, the wire estimates, the 25 uA burst bias and the tap lifts each made a whole-filter period dearer, from about 1.8 CPU s on commit d392432 (a 44-period run at tt alone) to 2.7 to 3.9 CPU s now, and the 40 offset runs are 60 % of the work.
