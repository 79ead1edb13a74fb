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
| en | input | 1 runs, 0 powers down |
| hold | output | high for one master period while outp and outn hold a sample; sample at its falling edge. hold stays low through synchronisation and the reset of six output periods after en rises. |

## Results

The whole-filter figures below come from `signoff run signoff/decimator.toml` in .ci/run on a clean clone of commit 8159c77, whose circuits are those of 80e50d4. That run had finished its alias and run benches when this was written, and 6 of its 40 offset runs. The short benches' figures come from `signoff sim` of each bench at each corner on commit 8159c77, and the OTA offset from `signoff sim` with 20 samples on the OTA of commit 6a2dc88, which is unchanged since. The integrator with OA1 and the D array is simulated from its drawn and extracted layout (capacitance only, fingers merged); every other block is simulated from its schematic with junction areas and estimated wire loads. Rows that are not met stand in signoff/pending with their reasons. Where a row names both ranges, a cell gives the burst range first.

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Alias rejection, burst range (50 dB or more) | 58.2 dB | 56.0 dB | 58.3 dB | met |
| DC gain, burst range (-0.31 to +0.29 dB) | -0.11 dB | -0.13 dB | -0.11 dB | met |
| DC gain, monitoring range | -0.06 dB | -0.04 dB | +0.08 dB | met |
| Step error, burst range, slow corner (1 %FS or less) | | 0.39 %FS | | met |
| Enable settling from sample 32, burst range (1 %FS or less) | 0.45 %FS | 0.45 %FS | 0.46 %FS | met |
| Enable settling, monitoring range | 0.44 %FS | 0.43 %FS | 0.54 %FS | met |
| OTA phase margin in the integrating phase (60 deg or more) | 81.1 deg | 81.3 deg | 81.1 deg | met |
| OTA phase margin in the other phase (60 deg or more) | 74.5 deg | 73.6 deg | 76.2 deg | met |
| CMFB phase margin (60 deg or more) | 77.6 deg | 75.0 deg | 80.7 deg | met |
| Output offset, 20 mismatch samples, both ranges (mean and 3 sigma within 20 mV) | first 6 monitoring-range samples -2.75 to +2.69 mV | | | not finished |
| Supply power, burst range (2600 uW or less) | 1409 uW | | | met |
| Supply power, monitoring range (100 uW or less) | 46.4 uW | | | met |
| Power-down current after a running burst, monitoring range, stretch (200 nA or less) | 105 nA | | | met |
| OA1's phase margin in the drawn integrator (60 deg or more), from `signoff run signoff/integrator_d.toml` on 508adf9 | 80.7, 74.7 deg | 79.7, 74.0 | 81.6, 75.9 | met |

The project's own rows:

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Tap charge-gain spread at the alias frequency (0.1 % or less), burst, monitoring | 0.082 %, 0.1001 % | 0.90 %, 0.028 % | 0.34 %, 1.40 % | not met |
| Coupling branches' charge gain against the taps (1 % or less), worst range | 0.48 % | 0.56 % | 0.65 % | met |
| Reference error after the reset (5 mV or less), burst, monitoring | 11.3 mV, 13.8 mV | 8.4 mV, 9.9 mV | 14.5 mV, 21.6 mV | not met |
| Reference start-up (18 periods or less), burst, monitoring | 5.1, 2.8 periods | 6.1, 2.8 | 5.0, 3.0 | met |
| Switch overdrive (100 mV or more) | 259 mV | 103 mV | 421 mV | met |
| CMFB phase gap (50 ps or more) | 234 ps | 502 ps | 81 ps | met |
| OTA output stack margin at full-scale swing (0 mV or more), worst range | 4.5 mV | 1.9 mV | -16.8 mV (monitoring) | not met at fast |
| OTA output stack at 1.08 V, fast corner (0 mV or more), burst, monitoring | | | -73.3 mV, -33.5 mV | not met |
| OTA input offset, 20 samples (mean and 3 sigma within 3 mV), sigma burst, monitoring | 1.70 mV, 1.33 mV | 1.28 to 1.74 mV at slow and fast | | not met |
| Sample-and-hold outputs from vcmo with the flip open (100 mV or less), worst range | 46.8 mV | 48.8 mV | 68.8 mV | met |
| Sample-and-hold summing nodes from the rails (0 mV or more), worst range | 56.8 mV | 88.4 mV | 50.2 mV | met |
| Sample-and-hold held-sample error (3 mV or less), worst range | 1.65 mV | 1.39 mV | 1.90 mV | met |
| OTA settling time constant (3.3 ns or less) | 0.96 ns | 2.46 ns | 1.16 ns | met |
| OTA slew rate (60 V/us or more) | 71.0 V/us | 69.7 V/us | 70.8 V/us | met |
| Retiming gate delay against its enable's arrival (5 ps or less) | 0 ps | 0 ps | 0 ps | met |
| Planted faults: OTA's NMOS cascodes drawn 3 um long instead of 0.3 um; D dummies without their plate ties | caught by pm_hold (53.9 deg, signoff sim); caught by LVS in .ci/run on 80e50d4 | | | met |

The drawn integrator passes the kit's DRC and LVS (60 devices and 12 ports), and `signoff run signoff/integrator_d.toml` ends SIGNOFF PASS on commit 508adf9. Its phase margin is judged on the same merged netlist as the whole filter, and the bench adds only the network capacitors of the integrating phase. On Magic's netlist with a device a finger the same bench reads 2.0 to 2.2 deg more in the burst range and stays within 0.6 deg in the monitoring range. Its layout is 372.0 x 97.5 um (36274 um2).

The model, the sequencer's own bench and the OpenROAD flow come later; their rows stand in signoff/pending. The noise row (stretch) has no bench yet.

### Skew and crossings

`make skew` (run on commit fe7b3bd) delays every tap's sampling edge through a bench element in two copies of the filter. The alias rejection at tt is 60.4 dB with equal delays and 50.4 dB with +/-50 ps of skew (as simulated -57 to +51 ps, a fixed pattern of signs), so sampling-edge skew of that size takes up the whole margin over 50 dB. It was started again on commit 80e50d4, but both alias runs reached the bench's time-out of that commit (60 minutes) with a CI run beside them, so these figures are from before the OTA repairs.

`make crossings` (run on commit 80e50d4) runs the short benches at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V. Every row holds at ss, -40 C, 1.32 V. At ff, 105 C, 1.08 V the OTA output stack misses (-73.3 mV in the burst range, -33.5 mV in the monitoring range), and so does tap_spread (0.22 % burst, 3.55 % monitoring), because the taps lose 0.5 to 2.2 % of their charge there through their plate switches. branch_gain, which compares the coupling branches with the taps' mean, reads 1.34 % in the monitoring range there, while the branches themselves deliver 99.92 and 99.86 %. The phase margins there are 81.3, 76.7 and 81.0 deg (ff, 1.08 V) and 81.1, 73.1 and 74.6 deg (ss, 1.32 V), and the switch overdrive is 275 and 251 mV. Passives against transistors were not run.

### CPU time

.ci/run in the clean clone of abacaab took 61 minutes on 8 cores and 475 CPU minutes, over the budget of 240. It is open in signoff/pending (ci_cpu_budget). CPU minutes of each bench in that run, printed by .ci/run:

| Bench | Runs | CPU minutes |
|---|---|---|
| offset | 40 | 270.0 |
| run | 6 | 112.5 |
| alias | 3 | 74.5 |
| tap | 6 | 9.6 |
| bias | 6 | 3.2 |
| stability | 6 | 1.8 |
| sample_hold | 6 | 0.8 |
| ota_step | 3 | 0.3 |
| phase_stage | 3 | 0.1 |
| switch | 3 | under 0.1 |

The fault's own rerun of the stability bench, the drawn integrator's sign-off and the unit tests are counted only in the total of 475.2 CPU minutes.

The OTA repairs since then made every whole-filter transient slower. In the clean-clone run of 8159c77, with eight runs sharing the machine, each run bench took 36 to 43 minutes of analysis time (2137 to 2590 s) and each alias bench 52 to 54 minutes and each offset run 16 to 18 minutes, against about 19, 25 and 7 minutes in the run of abacaab. Its CPU total was not printed when this was written, and from these figures it comes to about 1100 CPU minutes, more than two hours on 8 cores. The first 64 periods of the burst-range run bench at tt, seven commits side by side on the schematic integrator, took 357 s before the repairs and 481 s on 80e50d4, and most of the step came with the break-before-make CMFB phases.

The step response of the burst range at the typical corner, with the prototype's (doc/step_response.png, made by `make demo` from the sign-off run of 9fde69b, before the OTA repairs):

![step response](doc/step_response.png)

The spectrum of the 64 fitted output samples of the alias bench at the typical corner (doc/alias_spectrum.png, from the same run of 9fde69b): the in-band tone at F_s/32 stands in bin 2, and what the tone at F_s(1 + 1/64) leaks onto the output band stands in bin 1.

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
| cells | one SPICE subcircuit a block; capacitors.spice is generated by the solver |
| layout | the integrator's layout script, its DRC runner and the picture script |
| rtl | the sequencer and its phase map |
| benches | plain ngspice decks, one for each group of rows |
| rawtide | the solver, the measurements of the transient benches, the plots and the CPU report |
| signoff | the configurations, the locked limits and the list of open items |
| tests | pytest, the sequencer trace and the planted faults |
| doc | the design review, the design failures and the plots |
