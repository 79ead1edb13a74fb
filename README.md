# rawtide-decimator

rawtide-decimator is the anti-aliasing decimating filter of an industrial condition-monitoring channel on IHP SG13G2. It is a fully differential second-order IIR switched-capacitor lowpass decimator with M = 3. One capacitor set serves two ranges, selected with the pin fast:

| Range | fast | Master clock MF_s | Output rate F_s |
|---|---|---|---|
| Monitoring | 0 | 1.152 MHz | 384 kHz |
| Burst capture | 1 | 40.5 MHz | 13.5 MHz |

The filter realises the bilinear prototype H(z) = k (1 + z^-1)^2 / (1 - 1.8832212 z^-1 + 0.88996253 z^-2), k = 1.6833985E-3, as N'(z) / D(z^3): two polyphase networks sample the input at MF_s, and a two-integrator loop with FB damping settles once per output period. Its main figure is the rejection of what aliases onto the output band, which rests on the capacitor ratios of the seven input taps. The technique is the IIR decimator building block of "Cascade Switched-Capacitor IIR Decimating Filters" (R. P. Martins, J. E. Franca), Section III.C.

```
 inp,inn --> network_x --> integrator_d (OA1) --A--> integrator_b (OA2) --> sample_hold --> outp,outn
        \--> network_y ------------------------------/   <--C--/
 clk, en, fast --> sequencer (SystemVerilog) --> phase_driver --> every switch gate, hold
 ibias, fast, en --> bias --> OTA bias currents, vcmo, vcmx
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 105 C |
| inp, inn | input | differential input, 0.6 Vpp full scale, common mode 0.35 vdd |
| outp, outn | output | held sample, 0.6 Vpp full scale, common mode 0.35 vdd |
| clk | input | master clock at MF_s, 50 % duty |
| ibias | input | 10 uA into the pin |
| fast | input | 1 selects the burst range |
| en | input | 1 runs, 0 powers down. The filter powers down as en falls, or half a master period after the fall of hold when en falls inside a hold pulse, so clk must run for 1.5 master periods after en falls. |
| hold | output | high for one master period while outp and outn hold a sample; sample at its falling edge. hold stays low through synchronisation and the reset of six output periods after en rises. A hold pulse inside which en falls still lasts its whole period and ends on a valid sample. |

## Results

The figures below come from .ci/run on a clean clone of commit 6a20c3d, whose `signoff run signoff/decimator.toml` ended SIGNOFF OPEN with every miss in signoff/pending. The integrator with OA1 and the D array is simulated from its drawn and extracted layout (capacitance only, fingers merged). Every other block is simulated from its schematic with junction areas and wire loads estimated from that extraction (cells/ota_wiring.spice, the trunks in cells/integrator_b.spice and cells/sample_hold.spice, the buses in cells/decimator.spice). Where a row names both ranges, a cell gives the burst range first.

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Alias rejection, burst range (50 dB or more) | 62.1 dB | 61.8 dB | 61.2 dB | met |
| DC gain, burst range (-0.31 to +0.29 dB) | -0.13 dB | -0.16 dB | -0.14 dB | met |
| DC gain, monitoring range | -0.08 dB | -0.04 dB | -0.04 dB | met |
| Step error, burst range, slow corner (1 %FS or less) | | 0.39 %FS | | met |
| Enable settling from sample 32, burst range (1 %FS or less) | 0.44 %FS | 0.45 %FS | 0.45 %FS | met |
| Enable settling, monitoring range | 0.44 %FS | 0.44 %FS | 0.48 %FS | met |
| OTA phase margin in the integrating phase (60 deg or more) | 82.3 deg | 82.6 deg | 82.1 deg | met |
| OTA phase margin in the other phase (60 deg or more) | 77.2 deg | 76.8 deg | 78.1 deg | met |
| CMFB phase margin (60 deg or more) | 79.2 deg | 76.7 deg | 81.7 deg | met |
| Output offset, mean -/+ 3 sigma of 20 mismatch samples, burst, monitoring (within 20 mV) | -15.0 to +14.3 mV, -10.0 to +9.9 mV | | | met, read up to 12 % high (offset_settling) |
| Supply power, burst range (2600 uW or less) | 1632 uW | | | met |
| Supply power, monitoring range (100 uW or less) | 46.8 uW | | | met |
| Power-down current with en low after a monitoring-range run, stretch (200 nA or less) | 160 nA | | | met after a monitoring-range run, without the bias pin (powerdown_bias_pin); not met after a burst-range run (powerdown_after_burst) |
| OA1's phase margin in the drawn integrator (60 deg or more), `signoff run signoff/integrator_d.toml` | 80.7, 74.7 deg | 79.7, 74.0 deg | 81.6, 75.9 deg | met |

The project's own rows:

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Tap charge-gain spread at the alias frequency, worst of half and full scale (0.1 % or less), burst, monitoring | 0.161 %, 0.016 % | 0.353 %, 0.021 % | 0.291 %, 0.095 % | not met in the burst range |
| Coupling branches' charge gain against the taps (1 % or less), worst range and scale | 0.50 % | 0.66 % | 0.46 % | met |
| Reference error after the reset (5 mV or less), burst, monitoring | 10.2 mV, 11.8 mV | 8.1 mV, 9.1 mV | 12.7 mV, 18.3 mV | not met |
| Reference start-up (18 periods or less), burst, monitoring | 5.1, 2.8 periods | 6.1, 2.8 | 5.0, 3.0 | met |
| Switch overdrive (100 mV or more) | 259 mV | 102 mV | 421 mV | met |
| CMFB phase gap (50 ps or more) | 245 ps | 502 ps | 81 ps | met |
| OTA output stack margin at full-scale swing (0 mV or more), worst range and bias | 0.06 mV | -2.7 mV (burst, 25 uA) | -16.8 mV (monitoring) | not met at slow and fast |
| OTA output stack at 1.08 V, fast corner (0 mV or more), worst | | | -78.8 mV | not met |
| OTA input offset, mean -/+ 3 sigma over 20 samples (within 3 mV), both ranges | -4.9 to +5.3 mV | | | not met |
| Sample-and-hold outputs from vcmo with the flip open (100 mV or less), worst range | 44.8 mV | 58.8 mV | 69.4 mV | met |
| Sample-and-hold summing nodes from the rails (0 mV or more), worst range | 117 mV | 139 mV | 105 mV | met |
| Sample-and-hold held-sample error (3 mV or less), worst range | 1.94 mV | 1.87 mV | 2.17 mV | met |
| OTA settling time constant in OA2's network (3.3 ns or less) | 2.49 ns | 2.62 ns | 2.38 ns | met |
| OTA slew rate in OA2's network (60 V/us or more) | 64.9 V/us | 64.4 V/us | 63.4 V/us | met |
| Retiming gate delay against its enable's arrival (5 ps or less) | 0 ps | 0 ps | 0 ps | met |
| Hold pulse inside which en falls 0.17 periods after its rise, width (0.99 to 1.01 periods) and its sample against the one before (1 %FS or less), worst range | 1.000 periods, 0.07 %FS | 1.000 periods, 0.06 %FS | 1.000 periods, 0.05 %FS | met (.ci/run on a clean clone of 9590c6a) |
| Planted faults: OTA's NMOS cascodes drawn 3 um long instead of 0.3 um; D dummies without their plate ties | caught by ota_settling; caught by LVS | | | met |

The drawn integrator passes the kit's DRC and LVS (60 devices and 12 ports), and `signoff run signoff/integrator_d.toml` ends SIGNOFF PASS in the same run. Its phase margin is judged on the same merged netlist as the whole filter, and the bench adds only the network capacitors of the integrating phase. On Magic's netlist with a device a finger the same bench reads 2.0 to 2.2 deg more in the burst range and stays within 0.6 deg in the monitoring range (commit 508adf9). Its layout is 372.0 x 97.5 um (36274 um2).

OA2 and the sample-and-hold's OTA run at 25 uA in the burst range and OA1 at 20 uA, so that the OTAs keep their slew with the wire loads. The taps lift their floating plates between the track switch's opening and the dump, which holds the tap spread under 0.1 % in the monitoring range at every corner. The burst-range spread, the references, the output stack and the OTA's own offset are open, with their reasons in signoff/pending. The offset bench reads samples 32 to 35, where a slow tail after enable still leaves each run's figure 3 to 12 % above its settled offset (Design failures, Records read before the filter has settled).

The model, the sequencer's own bench and the OpenROAD flow come later; their rows stand in signoff/pending. The noise row (stretch) has no bench yet.

### Skew, crossings and the monitoring-range alias at full scale

`make skew` (run on commit 448091d) delays every tap's sampling edge through a bench element in two copies of the filter. The alias rejection at tt is 62.4 dB with equal delays and 50.9 dB with +/-50 ps of skew (as simulated -49 to +48 ps, a fixed pattern of signs), so sampling-edge skew of that size takes up nearly the whole margin over 50 dB.

`make monitor_alias` (run on commit 448091d) runs the whole filter at the fast corner in the monitoring range with a full-scale tone alone at 380.6 kHz and fits 113 output samples, one cycle of its 3.4 kHz image, after 40 settling samples. The image reads -64.2 dB and the third-order product at 10.2 kHz -92.3 dB, -64.2 dB together. Before the tap lifts the same run read -58.9, -52.3 and -51.5 dB (commit ffaa979, whose cells are those of d392432), because the taps' plate switches leaked in a way that grew faster than the signal (Design failures, Tap plates leaking at 105 C).

`make crossings` (run on commit 7e3ce97, whose circuits are those of 10dc5cc) runs the short benches at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V. Every row holds at ss, -40 C, 1.32 V except tap_spread in the burst range (0.321 %). At ff, 105 C, 1.08 V the OTA output stack misses (-78.8 mV at 25 uA in the burst range, -33.5 mV in the monitoring range) and so does tap_spread (0.210 % in the burst range, 0.112 % in the monitoring range), while branch_gain reads at most 0.50 %, the phase margins at least 78.4 deg, the switch overdrive 275 mV, the sample-and-hold's held-sample error 2.70 mV and the OTA's settling time constant 3.27 ns against 3.3 ns. Before the tap lifts the monitoring-range spread there was 3.55 %. Passives against transistors were not run.

### CPU time

.ci/run on a clean clone of commit 6a20c3d took 52.5 minutes on 8 cores (3149 s in `make test`) and 412 CPU minutes in all, against the budget of 240 for a 2-core machine, which stays open (ci_cpu_budget). signoff runs one ngspice a core. ngspice reports elapsed time, which equals CPU time while no more runs than cores share the machine, and .ci/run prints each bench's share of it:

| Bench | Runs | Minutes |
|---|---|---|
| offset | 40 | 236.8 |
| run | 6 | 89.1 |
| alias | 3 | 59.8 |
| tap | 12 | 14.4 |
| cmfb_phase | 3 | 4.1 |
| bias | 6 | 2.2 |
| stability | 4 | 1.8 |
| sample_hold | 6 | 0.6 |
| ota_step | 6 | 0.5 |
| phase_stage | 3 | 0.1 |
| switch | 3 | under 0.1 |

The OTA offset bench, the drawn integrator's sign-off and the unit tests are counted only in the total. Eight copies of a 44-period whole-filter run side by side took 3 % more CPU time each than one alone here, so fewer jobs than cores would not finish sooner. A whole-filter period costs 2.7 to 3.9 CPU s, against about 2.1 before the wire estimates, the 25 uA burst bias and the tap lifts. On a 44-period run at tt the lift gates alone cost 17 % (128 against 109 CPU s) and the 12 fF phase-line estimates 10 %. The solver options held to the 110-period test against reltol 2e-4 and the shorter records are in the design failures (doc/failures.rst, Solver and sequencer settings that did not hold).

The step response of the burst range at the typical corner, with the prototype's, and the spectrum of the 64 fitted output samples of the alias bench at the typical corner (doc/step_response.png and doc/alias_spectrum.png, made by rawtide/plots.py from the tt records of the run and alias benches on a copy of 7e3ce97, whose circuits and records are those of 6a20c3d): the in-band tone at F_s/32 stands in bin 2, and what the tone at F_s(1 + 1/64) leaks onto the output band stands in bin 1.

![step response](doc/step_response.png)

![alias spectrum](doc/alias_spectrum.png)

## Using it

You need the tools of the project's machine: ngspice 45, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | draws and extracts the integrator, then runs the whole filter at the typical corner (step in the burst range, then the alias bench) and writes doc/step_response.png and doc/alias_spectrum.png |
| `make test` | runs the unit tests (pytest), then `signoff run signoff/integrator_d.toml` and `signoff run signoff/decimator.toml`, the test command of CI (.ci/run) |

`make demo` prints the rows that its two runs feed, with the burst range forced on every row of the run bench, so a missed row there is no verdict. It stops only where a bench gave no figure.

The integrator with OA1 and the D array is drawn by a script with the kit's PCells, and every bench of the whole filter simulates its extracted netlist:

| Command | What it does |
|---|---|
| `make layout` | writes build/layout/integrator_d.gds |
| `make drc` | runs the kit's KLayout DRC on it on one thread and fails on any violation |
| `make extract` | extracts it with `signoff extract` and merges each device's fingers (rawtide/fingers.py) into build/extracted/integrator_d_fingers.spice, the netlist that the whole-filter benches and pm_drawn simulate |
| `make picture` | writes doc/integrator_d_layout.png from the GDS |
| `signoff run signoff/integrator_d.toml` | DRC, LVS, extraction and the phase margin of OA1 inside the drawn integrator, on the merged netlist of `make extract`, which must run first |

Three longer runs are make targets outside CI:

| Command | What it does |
|---|---|
| `make skew` | runs the alias bench at tt twice, with every tap's sampling edge delayed equally and with +/-50 ps of skew in a fixed pattern, and prints both rejections |
| `make crossings` | runs the short benches at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V and prints their rows |
| `make monitor_alias` | runs the whole filter at the fast corner in the monitoring range with a full-scale tone at 380.6 kHz, and prints its image at 3.4 kHz, its third-order product at 10.2 kHz and their power sum in dB against the input. You can set MONITOR_OUT to keep the run in another folder. |

![integrator_d layout](doc/integrator_d_layout.png)

`make capacitors` rewrites cells/capacitors.spice from the solver (rawtide/solver.py), which sizes every cap_cmim from the charge equations of the phase plan and checks the result against the prototype's poles and zeros.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; capacitors.spice is generated by the solver, and ota_wiring.spice holds the wire estimates of the schematic OTAs |
| layout | the integrator's layout script, its DRC runner and the picture script |
| rtl | the sequencer and its phase map |
| benches | plain ngspice decks, one for each group of rows; tap_circuit.spice is the tap bench's circuit, and monitor_alias.toml the configuration of the run that CI leaves out |
| rawtide | the solver, the measurements of the transient benches, the tap deck writer for command benches, the plots and the bench-time report |
| signoff | the configurations that CI runs, the locked limits and the list of open items |
| tests | pytest, the sequencer's Icarus traces (phase rules, and en falling at ten phases of the frame) and the planted faults |
| doc | the design review, the design failures and the plots |
