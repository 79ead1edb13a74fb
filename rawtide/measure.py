"""Measurements on the decimator's output samples"""

import math

import numpy as np

from rawtide import prototype

FULL_SCALE = 0.6
LATENCY_PERIODS = 4      # newest input sample to the fall of hold that reads it, in master periods


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time and value pairs) as {name: array}, with 'time' first."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise ValueError(f"{path}: unparsed line {line.strip()[:60]!r}") from error
    if not rows:
        raise ValueError(f"{path} holds no data")
    width = {len(row) for row in rows}
    if width != {2 * len(names)}:
        raise ValueError(f"{path}: expected {2 * len(names)} columns for {names}, found {sorted(width)}")
    table = np.array(rows)
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not finite")
    return columns


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def enable_rise(columns, vdd):
    """Time at which en rises; a record in which it rises other than once fails."""
    enable = crossings(columns["time"], columns["en"], vdd / 2, rising=True)
    if len(enable) != 1:
        raise ValueError(f"en rises {len(enable)} times in the record")
    return enable[0]


def output_samples(columns, period, count, vdd, settle=0.25):
    """Sample n (1..count) is the next stage's differential voltage a quarter period after the fall of hold
    in the n-th output period after en rises; NaN where no hold falls in that period."""
    enable = enable_rise(columns, vdd)
    falls = crossings(columns["time"], columns["hold"], vdd / 2, rising=False)
    frame = 3 * period
    samples = np.full(count, np.nan)
    read_times = np.full(count, np.nan)
    for index in range(count):
        start = enable + index * frame
        inside = falls[(falls >= start) & (falls < start + frame)]
        if len(inside) > 1:
            raise ValueError(f"hold falls {len(inside)} times in output period {index + 1}")
        if len(inside) == 1:
            when = inside[0] + settle * period
            if when > columns["time"][-1]:
                continue
            read_times[index] = inside[0]
            samples[index] = np.interp(when, columns["time"], columns["loadp"] - columns["loadn"])
    return samples, read_times


def last_hold(columns, period, vdd, settle=0.25, full_scale=FULL_SCALE):
    """The hold pulse in which en falls: its width and the time from its rise to the fall of en, in master
    periods, and the next stage's sample at its fall against the sample at the fall before, in percent of
    full scale. Both samples are read `settle` periods after the fall of hold."""
    time = columns["time"]
    enable_falls = crossings(time, columns["en"], vdd / 2, rising=False)
    enable_falls = enable_falls[enable_falls > enable_rise(columns, vdd)]
    if len(enable_falls) != 1:
        raise ValueError(f"en falls {len(enable_falls)} times after it rises")
    disable = enable_falls[0]
    rises = crossings(time, columns["hold"], vdd / 2, rising=True)
    falls = crossings(time, columns["hold"], vdd / 2, rising=False)
    before = rises[rises < disable]
    if len(before) == 0:
        raise ValueError("no hold pulse rises before en falls")
    rise = before[-1]
    ends = falls[falls > rise]
    if len(ends) == 0:
        raise ValueError("the hold pulse in which en falls never ends in the record")
    fall = ends[0]
    if disable > fall:
        raise ValueError(f"en falls {(disable - fall) / period:.2f} periods after the last hold pulse, not inside it")
    if len(rises[rises > rise]):
        raise ValueError("hold rises again after en falls")
    previous = falls[falls < rise]
    if len(previous) == 0:
        raise ValueError("no hold pulse ends before the one in which en falls")
    reads = np.array([previous[-1], fall]) + settle * period
    if reads[-1] > time[-1]:
        raise ValueError("the record ends before the last sample can be read")
    samples = np.interp(reads, time, columns["loadp"] - columns["loadn"])
    return {"width_periods": (fall - rise) / period, "disable_periods": (disable - rise) / period,
            "error_pct": 100 * abs(samples[1] - samples[0]) / full_scale,
            "sample_mv": 1000 * samples[1], "previous_mv": 1000 * samples[0]}


def settling_error(samples, start, final_value, full_scale=FULL_SCALE):
    """Largest distance from the final value, from sample `start` (counted from 1) on, in percent of full scale."""
    if len(samples) < start:
        raise ValueError(f"only {len(samples)} samples, the check starts at sample {start}")
    tail = np.asarray(samples[start - 1:], dtype=float)
    if not np.all(np.isfinite(tail)):
        missing = [start + index for index in np.nonzero(~np.isfinite(tail))[0][:5]]
        raise ValueError(f"samples {missing} are missing or not finite")
    return 100 * np.max(np.abs(tail - final_value)) / full_scale


def record_after_start(samples, settle, length):
    """The `length` samples that start `settle` output periods after the first sample present."""
    present = np.nonzero(np.isfinite(samples))[0]
    if len(present) == 0:
        raise ValueError("no output sample was read")
    first = present[0] + settle
    record = samples[first:first + length]
    if len(record) < length:
        raise ValueError(f"the record ends {length - len(record)} samples short of the fit")
    print(f"first sample in output period {present[0] + 1}, fit from {first + 1} to {first + length}")
    return record


def window_mean(samples, first, last):
    """Mean of samples first..last, counted from 1 and inclusive."""
    part = np.asarray(samples[first - 1:last], dtype=float)
    if len(part) != last - first + 1 or not np.all(np.isfinite(part)):
        raise ValueError(f"samples {first} to {last} are not all present")
    return float(np.mean(part))


def input_rate_step(count):
    """Prototype output at the input rate for a unit step at input sample 0, samples 0..count-1."""
    b, a = prototype.numerator(), prototype.denominator()
    output = np.zeros(count)
    for n in range(count):
        output[n] = sum(b[i] for i in range(len(b)) if n - i >= 0)
        output[n] -= sum(a[i] * output[n - i] for i in range(1, len(a)) if n - i >= 0)
    return output


def prototype_levels(read_times, step_time, before, after, period):
    """The prototype's output at each read time for an input that steps from `before` to `after` at step_time."""
    response = input_rate_step(4096)
    levels = np.full(len(read_times), np.nan)
    for index, read in enumerate(read_times):
        if not np.isfinite(read):
            continue
        newest = read - LATENCY_PERIODS * period
        taken = math.floor((newest - step_time) / period) + 1 if newest > step_time else 0
        dc = np.sum(prototype.numerator()) / np.sum(prototype.denominator())
        levels[index] = before * dc + (after - before) * (response[taken - 1] if taken > 0 else 0.0)
    return levels


def step_figures(samples, read_times, step_time, before, after, period, settled=((45, 52), (77, 92)), span=(45, 92)):
    """DC gain against the prototype (dB) and the largest sample error against the prototype's step response
    scaled by the measured DC gain (percent of full scale). The offset is taken out with the gain, from the same
    two settled windows."""
    expected = prototype_levels(read_times, step_time, before, after, period)
    measured_levels = [window_mean(samples, *window) for window in settled]
    expected_levels = [window_mean(expected, *window) for window in settled]
    if abs(expected_levels[0] - expected_levels[1]) < 1e-6:
        raise ValueError("the settled windows do not straddle the step")
    gain = (measured_levels[0] - measured_levels[1]) / (expected_levels[0] - expected_levels[1])
    if gain <= 0:
        raise ValueError(f"the output moves against the input step (gain {gain:.3f})")
    offset = measured_levels[0] - gain * expected_levels[0]
    gain_db = 20 * math.log10(gain) + prototype.dc_gain_db()
    first, last = span
    error = np.asarray(samples[first - 1:last]) - (offset + gain * expected[first - 1:last])
    if not np.all(np.isfinite(error)):
        raise ValueError(f"samples {first} to {last} are not all present")
    return gain_db, 100 * np.max(np.abs(error)) / FULL_SCALE


def tone_amplitudes(samples, cycles):
    """Least-squares amplitude of each tone, given in cycles over the record, with a constant term."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise ValueError("the record is too short or holds missing samples")
    index = np.arange(len(samples))
    basis = [np.ones(len(samples))]
    for count in cycles:
        basis += [np.cos(2 * np.pi * count * index / len(samples)), np.sin(2 * np.pi * count * index / len(samples))]
    matrix = np.array(basis).T
    if len(samples) < 2 * matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"{len(samples)} samples cannot separate tones of {cycles} cycles")
    fit, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ fit
    amplitudes = [math.hypot(fit[1 + 2 * tone], fit[2 + 2 * tone]) for tone in range(len(cycles))]
    return amplitudes, float(np.sqrt(np.mean(residual ** 2)))


def alias_rejection_db(samples, alias_in, inband_in, alias_cycles=1, inband_cycles=2, max_residual=0.02):
    """Gain of the in-band tone over the gain of the aliased tone, in dB. A record that the two tones and a
    constant do not explain (residual over max_residual of the in-band output) fails."""
    (alias_out, inband_out), residual = tone_amplitudes(samples, [alias_cycles, inband_cycles])
    if inband_out <= 0 or residual > max_residual * inband_out:
        raise ValueError(f"the record is not two tones: residual {residual:.3g} against an in-band tone of {inband_out:.3g}")
    return 20 * math.log10((inband_out / inband_in) / max(alias_out / alias_in, 1e-12))


def _check_charge_scale(capacitance, amplitude):
    if not capacitance > 0 or not amplitude > 0:
        raise ValueError(f"capacitance {capacitance} and amplitude {amplitude} must be positive")


def tap_charge_gain(sample_times, charges, frequency, amplitude, capacitance):
    """Complex charge gain of one tap against a sine input: the fitted fundamental of the charges it delivered,
    over capacitance times the input amplitude, with its phase as seen at the nominal sampling instants.
    A tap that samples the input late by t has a gain of angle -2 pi frequency t."""
    times = np.asarray(sample_times, dtype=float)
    values = np.asarray(charges, dtype=float)
    if len(times) != len(values) or len(values) < 8:
        raise ValueError(f"need at least 8 charges with their times, got {len(values)} and {len(times)}")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(times))):
        raise ValueError("the charges hold values that are not finite")
    _check_charge_scale(capacitance, amplitude)
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the sampling instants do not cover the sine's phase")
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    fitted = basis @ [in_phase, quadrature, 0.0]
    residual = values - fitted - np.mean(values - fitted)
    if np.std(residual) > 0.05 * np.hypot(in_phase, quadrature):
        raise ValueError("the charges do not follow the input sine")
    return complex(in_phase, quadrature) / (capacitance * amplitude)


def held_charge_gain(charges, amplitude, capacitance, tolerance=0.05):
    """Charge gain of a branch that samples a held input: the mean charge it delivered per dump, over
    capacitance times the input amplitude. Charges that wander by more than the tolerance fail."""
    values = np.asarray(charges, dtype=float)
    if len(values) < 8 or not np.all(np.isfinite(values)):
        raise ValueError(f"need at least 8 finite charges, got {len(values)}")
    _check_charge_scale(capacitance, amplitude)
    mean = float(np.mean(values))
    if np.ptp(values) > tolerance * abs(mean):
        raise ValueError("the charges are not the same from one dump to the next")
    return mean / (capacitance * amplitude)


def gain_spread_pct(gains):
    """Largest distance between two complex tap gains, in percent of their mean magnitude."""
    values = np.asarray(list(gains), dtype=complex)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite gains")
    distance = np.abs(values[:, None] - values[None, :]).max()
    return 100 * distance / np.mean(np.abs(values))
