"""Figures from the decimator's transient benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rawtide import measure, prototype

HALF_SCALE = 0.15
ALIAS_AMPLITUDE = 0.15
INBAND_AMPLITUDE = 0.15
COLUMNS = ["en", "hold", "loadp", "loadn"]

# run bench: the input steps after this output sample, and the record ends 40 samples later
# The slow tail after enable also follows the step, so a record that ended at sample 80 read the DC gain up
# to 0.06 dB and the step error up to 0.24 %FS apart from this one.
STEP_AFTER_SAMPLE = 52
RUN_SAMPLES = 92

# alias bench: the fit starts this many output samples after the first one and takes 64
# A fit from 50 samples on read 0.1 to 0.5 dB apart at the three corners, from the slow tail after enable.
ALIAS_SETTLING = 60
ALIAS_FIT = 64
ALIAS_SAMPLES = 135

# offset bench: read from the first sample that the settling row holds
# A slow tail after enable (about 0.9 an output sample, which vcmx shows too) leaves this window up to 12 %
# above the settled offset. Reading within 1 % of it takes samples 60 to 63, 84 more master periods in each
# of the 40 offset runs, more than the sign-off's time allows with the tap lifts.
OFFSET_FIRST_SAMPLE = 32
OFFSET_LAST_SAMPLE = 35


def read_record(path, fast, count, vdd):
    """Output samples, their read times and the saved columns of one transient bench's record."""
    columns = measure.read_wrdata(path, COLUMNS)
    samples, read_times = measure.output_samples(columns, prototype.BENCH_PERIOD[fast], count, vdd)
    return samples, read_times, columns


def run_figures(folder, fast, vdd):
    period = prototype.BENCH_PERIOD[fast]
    samples, read_times, columns = read_record(folder / "run.txt", fast, RUN_SAMPLES, vdd)
    print(f"read {np.count_nonzero(np.isfinite(samples))} of {RUN_SAMPLES} output samples")
    enable = measure.enable_rise(columns, vdd)
    step_time = enable + (3 * STEP_AFTER_SAMPLE + 0.5) * period
    before, after = (STEP_AFTER_SAMPLE - 7, STEP_AFTER_SAMPLE), (RUN_SAMPLES - 15, RUN_SAMPLES)
    final = measure.window_mean(samples, *before)
    settle = measure.settling_error(samples[:STEP_AFTER_SAMPLE], 32, final)
    gain_db, step_error = measure.step_figures(samples, read_times, step_time, HALF_SCALE, -HALF_SCALE, period,
                                               settled=(before, after), span=(before[0], RUN_SAMPLES))
    last = measure.last_hold(columns, period, vdd)
    print(f"en falls {last['disable_periods']:.3f} periods after the last hold rises; "
          f"samples {last['previous_mv']:.2f} mV, then {last['sample_mv']:.2f} mV")
    return {"gain_db": gain_db, "step_error_pct": step_error, "settle_error_pct": settle, "final_mv": 1000 * final,
            "last_hold_periods": last["width_periods"], "last_hold_error_pct": last["error_pct"],
            "disable_phase_periods": last["disable_periods"]}


def alias_record(samples):
    """The samples fitted by the alias measurement, from ALIAS_SETTLING output periods after the reset ends."""
    return measure.record_after_start(samples, ALIAS_SETTLING, ALIAS_FIT)


def alias_figures(folder, fast, vdd):
    samples, _, _ = read_record(folder / "alias.txt", fast, ALIAS_SAMPLES, vdd)
    record = alias_record(samples)
    return {"rejection_db": measure.alias_rejection_db(record, ALIAS_AMPLITUDE, INBAND_AMPLITUDE)}


def offset_figures(folder, fast, vdd):
    samples, _, _ = read_record(folder / "offset.txt", fast, OFFSET_LAST_SAMPLE, vdd)
    return {"offset_mv": 1000 * measure.window_mean(samples, OFFSET_FIRST_SAMPLE, OFFSET_LAST_SAMPLE)}


TAP_NAMES = ["x1", "x2", "x3", "x4", "x5", "x6", "y0", "a", "c"]
BRANCH_NAMES = ["a", "c"]    # coupling branches, fed a held input
TAP_FEEDBACK = 1e-12        # virtual-ground integrator capacitance of the tap bench
TAP_CYCLE_PERIODS = 12      # one sample and dump of every tap
TAP_SAMPLE_SLOT = 8         # half periods from the start of a cycle to the sampling edge


def tap_figures(folder, fast, vdd, amplitude):
    """Every tap's and branch's complex charge gain for a differential input of the given peak, with the
    spread of the X taps and the Y tap's and the branches' distance from the X taps' mean."""
    period = prototype.BENCH_PERIOD[fast]
    cycle = TAP_CYCLE_PERIODS * period
    frequency = (1 + 1 / 64) / (prototype.M * period)
    outputs = [f"out{name}{side}" for name in TAP_NAMES for side in "pn"]
    references = [f"ref{name}" for name in TAP_NAMES]
    columns = measure.read_wrdata(folder / "tap.txt", outputs + references)
    time = columns["time"]
    cycles = int(round((time[-1] - period / 2) / cycle))
    if cycles < 9:
        raise ValueError(f"the record holds {cycles} cycles, the fit needs a warm-up cycle and 8 more")
    boundaries = np.arange(1, cycles + 1) * cycle
    sample_times = boundaries[:-1] + TAP_SAMPLE_SLOT * period / 2
    figures, gains = {}, {}
    for name in TAP_NAMES:
        capacitance = -TAP_FEEDBACK * np.interp(cycle, time, columns[f"ref{name}"])
        differential = np.interp(boundaries, time, columns[f"out{name}p"] - columns[f"out{name}n"])
        charges = TAP_FEEDBACK * np.diff(differential)
        if name in BRANCH_NAMES:
            gains[name] = measure.held_charge_gain(charges[1:], amplitude, capacitance)
            print(f"branch {name}: {capacitance * 1e15:.3f} fF, gain {abs(gains[name]):.6f}")
            continue
        gains[name] = measure.tap_charge_gain(sample_times, charges, frequency, amplitude, capacitance)
        figures[f"delay_{name}_ps"] = -np.angle(gains[name]) / (2 * np.pi * frequency) * 1e12
        print(f"tap {name}: {capacitance * 1e15:.3f} fF, gain {abs(gains[name]):.6f}, delay {figures[f'delay_{name}_ps']:.1f} ps")
    for name in TAP_NAMES:
        figures[f"gain_{name}"] = abs(gains[name])
        figures[f"phase_{name}_mrad"] = 1000 * np.angle(gains[name])
    x_gains = [gains[name] for name in TAP_NAMES if name.startswith("x")]
    figures["spread_pct"] = measure.gain_spread_pct(x_gains)
    figures["y_error_pct"] = 100 * abs(gains["y0"] - np.mean(x_gains)) / np.mean(np.abs(x_gains))
    figures["branch_error_pct"] = max(100 * abs(abs(gains[name]) / np.mean(np.abs(x_gains)) - 1) for name in BRANCH_NAMES)
    return figures


# each bench's figures and the row parameters that they need
BENCHES = {"run": (run_figures, []), "alias": (alias_figures, []), "offset": (offset_figures, []),
           "tap": (tap_figures, ["tone"])}


def bench_parameter(name):
    """A row parameter as signoff passes it (SIGNOFF_TONE for tone). A missing one fails, since a default
    would judge the bench at another level than it ran."""
    variable = f"SIGNOFF_{name.upper()}"
    if variable not in os.environ:
        raise KeyError(f"{variable} is not set; give the row's at a value of {name}")
    text = os.environ[variable]
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{variable} = {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a transient bench's figures")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fast = int(round(float(os.environ.get("SIGNOFF_FAST", "1"))))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.2
    figure_function, parameters = BENCHES[args.bench]
    values = [bench_parameter(name) for name in parameters]
    shown = "".join(f", {name} = {value:g}" for name, value in zip(parameters, values))
    print(f"measuring {args.bench} in {folder}, fast = {fast}{shown}")
    figures = figure_function(folder, fast, vdd, *values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
