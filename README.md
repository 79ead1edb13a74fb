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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads; no block is drawn yet), from `signoff run signoff/decimator.toml` in a clean clone of commit f195864, the run that .ci/run makes. Rows that are not met stand in signoff/pending with their reasons.

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Alias rejection, burst range (50 dB or more) | 58.6 dB | 54.9 dB | 58.1 dB | met |
| DC gain, burst range (-0.31 to +0.29 dB) | -0.05 dB | -0.09 dB | +0.56 dB | not met at fast |
| DC gain, monitoring range | +0.14 dB | -0.03 dB | +0.94 dB | not met at fast |
| Step error, burst range, slow corner (1 %FS or less) | | 0.11 %FS | | met |
| Enable settling from sample 32, burst range (1 %FS or less) | 0.39 %FS | 0.19 %FS | 0.58 %FS | met |
| Enable settling, monitoring range | 0.47 %FS | 0.39 %FS | 0.81 %FS | met |
| OTA phase margin in the integrating phase (60 deg or more) | 76.2 deg | 75.8 deg | 72.8 deg | met |
| OTA phase margin in the other phase (60 deg or more) | 64.8 deg | 64.7 deg | 60.8 deg | met |
| CMFB phase margin (60 deg or more) | 84.4 deg | 83.9 deg | 89.5 deg | met |
| Output offset, 20 mismatch samples, burst range (mean and 3 sigma within 20 mV) | -9.2 to +7.2 mV | | | met |
| Output offset, monitoring range | -18.0 to +18.0 mV | | | met |
| Supply power, burst range (2600 uW or less) | 1333 uW | | | met |
| Supply power, monitoring range (100 uW or less) | 43.0 uW | | | met |
| Power-down current, monitoring range, stretch (200 nA or less) | 77 nA | | | met |
| Tap charge-gain spread at the alias frequency, the project's own row (0.1 % or less) | 0.084 % burst, 0.17 % monitoring | 0.90 %, 0.13 % | 0.34 %, 1.39 % | met at tt burst only |
| Reference error after the reset, the project's own row (5 mV or less) | 31.5 mV burst, 12.4 mV monitoring | 66.8 mV, 9.8 mV | 20.0 mV, 20.6 mV | not met |
| Reference start-up, the project's own row (18 periods or less) | 5.1 periods burst, 2.8 monitoring | 6.1, 2.8 | 5.0, 3.0 | met |
| Switch overdrive, the project's own row (100 mV or more) | 28 mV | -139 mV | 201 mV | not met by the CMFB switches |
| Planted fault (OTA output load drawn 4 um square) | caught by pm_hold | | | met |

The model, the sequencer's own bench, the OpenROAD flow and the drawn integrator come later; their rows stand in signoff/pending. The noise row (stretch) has no bench yet.

The whole run took 45 minutes on 8 cores and 353 CPU minutes, over the budget of 240. It is open in signoff/pending (ci_cpu_budget). CPU minutes of each bench in that run, printed by .ci/run:

| Bench | Runs | CPU minutes |
|---|---|---|
| offset | 40 | 160.7 |
| run | 6 | 119.6 |
| alias | 3 | 60.5 |
| tap | 6 | 6.0 |
| bias | 6 | 2.9 |
| stability | 6 | 1.6 |
| switch | 3 | under 0.1 |

The fault's own rerun of the stability bench is counted only in the total of 353.0 CPU minutes.

A whole-filter transient costs about 3 CPU seconds a master period in the burst range and 3.3 to 3.5 seconds in the monitoring range, with eight runs sharing the machine.

The step response of the burst range at the typical corner, with the prototype's (doc/step_response.png, from the tt run above):

![step response](doc/step_response.png)

The spectrum of the 64 fitted output samples of the alias bench at the typical corner (doc/alias_spectrum.png, from the same run): the in-band tone at F_s/32 stands in bin 2, and what the tone at F_s(1 + 1/64) leaks onto the output band stands in bin 1.

![alias spectrum](doc/alias_spectrum.png)

## Using it

You need the tools of the project's machine: ngspice 45, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | runs the whole filter at the typical corner (step in the burst range, then the alias bench) and writes doc/step_response.png and doc/alias_spectrum.png |
| `make test` | runs the unit tests (pytest), then `signoff run signoff/integrator_d.toml` and `signoff run signoff/decimator.toml`, the test command of CI (.ci/run) |

The integrator with OA1 and the D array is drawn by a script with the kit's PCells, and every bench of the whole filter simulates its extracted netlist:

| Command | What it does |
|---|---|
| `make layout` | writes build/layout/integrator_d.gds |
| `make drc` | runs the kit's KLayout DRC on it on one thread and fails on any violation |
| `make extract` | extracts it with `signoff extract` and merges each device's fingers (rawtide/fingers.py) into build/extracted/integrator_d_fingers.spice, the netlist that the whole-filter benches simulate |
| `make picture` | writes doc/integrator_d_layout.png from the GDS |
| `signoff run signoff/integrator_d.toml` | DRC, LVS, extraction and the phase margin of OA1 inside the drawn integrator |

Two longer runs are make targets outside CI:

| Command | What it does |
|---|---|
| `make skew` | runs the alias bench at tt twice, with every tap's sampling edge delayed equally and with +/-50 ps of skew in a fixed pattern, and prints both rejections |
| `make crossings` | runs the short benches at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V and prints their rows |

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
| signoff | the configuration, the locked limits and the list of open items |
| tests | pytest, the sequencer trace and the planted faults |
| doc | the design review, the design failures and the plots |
