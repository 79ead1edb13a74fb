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

Every transistor figure below comes from `signoff run signoff/decimator.toml` on commit 9fde69b, the run that .ci/run makes; .ci/run in a clean clone of commit abacaab (the same circuits, benches and open items) gave the same figures. The integrator with OA1 and the D array is simulated from its drawn and extracted layout (capacitance only, fingers merged); every other block is simulated from its schematic with junction areas and estimated wire loads. Rows that are not met stand in signoff/pending with their reasons.

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Alias rejection, burst range (50 dB or more) | 59.2 dB | 53.7 dB | 58.2 dB | met |
| DC gain, burst range (-0.31 to +0.29 dB) | -0.07 dB | -0.12 dB | -0.06 dB | met |
| DC gain, monitoring range | -0.06 dB | -0.05 dB | -0.01 dB | met |
| Step error, burst range, slow corner (1 %FS or less) | | 0.72 %FS | | met |
| Enable settling from sample 32, burst range (1 %FS or less) | 0.49 %FS | 0.34 %FS | 0.50 %FS | met |
| Enable settling, monitoring range | 0.48 %FS | 0.45 %FS | 0.62 %FS | met |
| OTA phase margin in the integrating phase (60 deg or more) | 76.2 deg | 75.8 deg | 72.8 deg | met |
| OTA phase margin in the other phase (60 deg or more) | 64.8 deg | 64.7 deg | 60.8 deg | met |
| CMFB phase margin (60 deg or more) | 84.4 deg | 83.9 deg | 89.5 deg | met |
| Output offset, 20 mismatch samples, burst range (mean and 3 sigma within 20 mV) | -9.9 to +9.2 mV | | | met |
| Output offset, monitoring range | -32.0 to +30.3 mV | | | not met |
| Supply power, burst range (2600 uW or less) | 1345 uW | | | met |
| Supply power, monitoring range (100 uW or less) | 43.3 uW | | | met |
| Power-down current after a running burst, monitoring range, stretch (200 nA or less) | 102 nA | | | met |
| OA1's phase margin in the drawn integrator (60 deg or more), from `signoff run signoff/integrator_d.toml` | 68.4 deg burst, 72.0 monitoring | 68.2, 70.7 | 65.7, 76.6 | met |

The project's own rows:

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| Tap charge-gain spread at the alias frequency (0.1 % or less), burst and monitoring | 0.082 %, 0.1002 % | 0.90 %, 0.028 % | 0.34 %, 1.40 % | not met |
| Coupling branches' charge gain against the taps (1 % or less) | 0.47 %, 0.09 % | 0.56 %, 0.08 % | 0.48 %, 0.55 % | met |
| Reference error after the reset (5 mV or less) | 36.5 mV, 12.7 mV | 66.9 mV, 9.7 mV | 19.4 mV, 20.1 mV | not met |
| Reference start-up (18 periods or less) | 5.1, 2.8 periods | 6.1, 2.8 | 5.0, 3.0 | met |
| Switch overdrive (100 mV or more) | 28 mV | -139 mV | 201 mV | not met by the CMFB switches |
| Sample-and-hold outputs from vcmo with the flip open (100 mV or less) | 63 mV, 47 mV | 71 mV, 41 mV | 68 mV, 57 mV | met |
| Sample-and-hold summing nodes from the rails (0 mV or more) | 98 mV, 77 mV | 127 mV, 101 mV | 73 mV, 47 mV | met |
| Sample-and-hold held-sample error (3 mV or less) | 1.7 mV, 1.8 mV | 1.7 mV, 1.0 mV | 2.1 mV, 7.6 mV | not met at fast, monitoring |
| OTA settling time constant (3.3 ns or less) | 1.73 ns | 1.44 ns | 1.64 ns | met |
| OTA slew rate (60 V/us or more) | 64.7 V/us | 63.4 V/us | 62.0 V/us | met |
| Retiming gate delay against its enable's arrival (5 ps or less) | 0 ps | 0 ps | 0 ps | met |
| Planted faults: OTA output load drawn 4 um square; D dummies without their plate ties | caught by pm_hold; caught by LVS | | | met |

The drawn integrator passes the kit's DRC and LVS (54 devices and 12 ports), and `signoff run signoff/integrator_d.toml` ends SIGNOFF PASS. Its layout is 335 x 81 um.

The model, the sequencer's own bench and the OpenROAD flow come later; their rows stand in signoff/pending. The noise row (stretch) has no bench yet.

Repairs of the CMFB switches, the CMFB phases and the OTA's output stack are built and run on the branch ota-repairs, and are not merged, because OA1 in the drawn integrator must be redrawn with them first.

### Skew and crossings

`make skew` (run once on commit fe7b3bd) delays every tap's sampling edge through a bench element in two copies of the filter. The alias rejection at tt is 60.4 dB with equal delays and 50.4 dB with +/-50 ps of skew (as simulated -57 to +51 ps, a fixed pattern of signs), so sampling-edge skew of that size takes up the whole margin over 50 dB.

`make crossings` (run once on commit fe7b3bd) runs the short benches at ff, 105 C, 1.08 V and at ss, -40 C, 1.32 V. Every row holds there except switch_overdrive (54 mV and 19 mV, the CMFB switches), and in the monitoring range at ff, 105 C, 1.08 V tap_spread (3.55 %), branch_gain (1.13 %) and sample_hold_error (7.4 mV). The phase margins there are 73.1, 61.8 and 90.7 deg (ff, 1.08 V) and 76.0, 64.6 and 83.8 deg (ss, 1.32 V). Passives against transistors were not run.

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

The fault's own rerun of the stability bench, the drawn integrator's sign-off and the unit tests are counted only in the total of 475.2 CPU minutes. A whole-filter transient costs about 3.5 to 3.7 CPU seconds a master period on the extracted integrator, with eight runs sharing the machine.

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
