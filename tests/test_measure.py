"""Measurement code against signals with known answers"""

import math

import numpy as np
import pytest

from rawtide import measure, post, prototype

PERIOD = 1 / prototype.MASTER_RATE[1]


def prototype_output(inputs, phase=0):
    """Prototype run at the input rate on `inputs`, one output per output period (every third input sample)."""
    b, a = prototype.numerator(), prototype.denominator()
    output = np.zeros(len(inputs))
    for n in range(len(inputs)):
        output[n] = sum(b[i] * inputs[n - i] for i in range(len(b)) if n - i >= 0)
        output[n] -= sum(a[i] * output[n - i] for i in range(1, len(a)) if n - i >= 0)
    return output[phase::3]


# settling
def test_settling_catches_a_slow_tail():
    print("settling on an exponential tail of 20 output samples")
    index = np.arange(1, 81)
    final = 0.15
    slow = final - 0.05 * np.exp(-(index - 8) / 20.0)
    fast = final - 0.05 * np.exp(-(index - 8) / 2.0)
    assert measure.settling_error(slow, 32, final) > 1.0
    assert measure.settling_error(fast, 32, final) < 0.01


def test_settling_reports_the_worst_sample_in_either_order():
    samples = np.full(80, 0.1)
    samples[40] = 0.1 + 0.012
    samples[60] = 0.1 - 0.006
    assert measure.settling_error(samples, 32, 0.1) == pytest.approx(2.0)
    samples[40], samples[60] = 0.1 - 0.006, 0.1 + 0.012
    assert measure.settling_error(samples, 32, 0.1) == pytest.approx(2.0)


def test_settling_fails_on_missing_samples():
    samples = np.full(80, 0.1)
    samples[50] = np.nan
    with pytest.raises(ValueError):
        measure.settling_error(samples, 32, 0.1)
    with pytest.raises(ValueError):
        measure.settling_error(samples[:20], 32, 0.1)


# alias fit
def test_alias_rejection_of_a_tone_of_known_attenuation():
    print("two tones, the alias 55 dB under the in-band one")
    index = np.arange(64)
    inband = 0.15 * 0.9 * np.cos(2 * np.pi * 2 * index / 64 + 0.4)
    alias = 0.15 * 0.9 * 10 ** (-55 / 20) * np.sin(2 * np.pi * index / 64 + 1.1)
    samples = 0.004 + inband + alias
    assert measure.alias_rejection_db(samples, 0.15, 0.15) == pytest.approx(55.0, abs=0.01)

    # a factor of 2 on either tone moves the figure by 6 dB
    assert measure.alias_rejection_db(0.004 + inband + 2 * alias, 0.15, 0.15) == pytest.approx(55.0 - 6.02, abs=0.02)
    assert measure.alias_rejection_db(0.004 + 2 * inband + alias, 0.15, 0.15) == pytest.approx(55.0 + 6.02, abs=0.02)


def test_alias_rejection_on_the_prototype_with_the_bench_timing():
    print("prototype fed the bench's tones in the burst range")
    fs = prototype.OUTPUT_RATE[1]
    master = prototype.MASTER_RATE[1]
    count = 3 * 200
    time = np.arange(count) / master
    alias_tone = 0.15 * np.sin(2 * np.pi * fs * (1 + 1 / 64) * time + 0.3)
    inband_tone = 0.15 * np.sin(2 * np.pi * fs / 32 * time + 1.3)
    outputs = prototype_output(alias_tone + inband_tone)
    first = 8
    start = first + post.ALIAS_SETTLING
    record = outputs[start:start + post.ALIAS_FIT]
    expected = 65.164 - 1.147
    assert measure.alias_rejection_db(record, 0.15, 0.15) == pytest.approx(expected, abs=0.3)


def test_alias_rejection_fails_on_a_garbled_record():
    index = np.arange(64)
    clean = 0.13 * np.cos(2 * np.pi * 2 * index / 64)
    garbled = clean + np.random.default_rng(7).normal(0, 0.05, 64)
    with pytest.raises(ValueError):
        measure.alias_rejection_db(garbled, 0.15, 0.15)
    missing = clean.copy()
    missing[10] = np.nan
    with pytest.raises(ValueError):
        measure.alias_rejection_db(missing, 0.15, 0.15)
    with pytest.raises(ValueError):
        measure.alias_rejection_db(clean[:5], 0.15, 0.15)


# step and DC gain
def synthetic_step(gain, offset, latency=measure.LATENCY_PERIODS, sign=1):
    """Read times and samples of an ideal filter with the bench's timing, as the transistors would give them."""
    enable = 12 * PERIOD
    step_time = enable + 156.5 * PERIOD
    response = measure.input_rate_step(4096)
    dc = np.sum(prototype.numerator()) / np.sum(prototype.denominator())
    read_times = enable + (np.arange(92) * 3 + 2.2) * PERIOD
    samples = []
    for read in read_times:
        newest = read - latency * PERIOD
        taken = math.floor((newest - step_time) / PERIOD) + 1 if newest > step_time else 0
        level = 0.15 * dc - 0.3 * (response[taken - 1] if taken > 0 else 0)
        samples.append(offset + sign * gain * level)
    return np.array(samples), read_times, step_time


def test_step_figures_on_an_ideal_response():
    print("ideal step with 0.98 gain and 5 mV offset")
    samples, read_times, step_time = synthetic_step(0.98, 0.005)
    gain_db, error = measure.step_figures(samples, read_times, step_time, 0.15, -0.15, PERIOD)
    assert gain_db == pytest.approx(20 * math.log10(0.98) + prototype.dc_gain_db(), abs=1e-3)
    assert error < 0.01


def test_step_figures_catch_a_period_of_latency_and_a_sign():
    samples, read_times, step_time = synthetic_step(1.0, 0.0, latency=measure.LATENCY_PERIODS + 1)
    _, error = measure.step_figures(samples, read_times, step_time, 0.15, -0.15, PERIOD)
    assert error > 1.0
    samples, read_times, step_time = synthetic_step(1.0, 0.0, sign=-1)
    with pytest.raises(ValueError):
        measure.step_figures(samples, read_times, step_time, 0.15, -0.15, PERIOD)


# waveform files
def test_wrdata_reader_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    columns = measure.read_wrdata(good, ["a", "b"])
    assert columns["b"][1] == 2.5
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(bad, ["a", "b"])
    with pytest.raises(ValueError):
        measure.read_wrdata(good, ["a", "b", "c"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty, ["a"])


def test_output_samples_are_read_after_the_fall_of_hold():
    print("hold pulses every output period after en")
    vdd = 1.2
    time = np.arange(0, 60 * 3 * PERIOD, PERIOD / 20)
    enable_time = 5 * PERIOD
    en = np.where(time > enable_time, vdd, 0.0)
    phase = np.mod(time - enable_time, 3 * PERIOD) / PERIOD
    hold = np.where((time > enable_time + 9 * PERIOD) & (phase > 1.0) & (phase < 2.0), vdd, 0.0)
    frame = np.floor((time - enable_time) / (3 * PERIOD))
    level = 0.001 * frame
    columns = {"time": time, "en": en, "hold": hold, "loadp": 0.4 + level / 2, "loadn": 0.4 - level / 2}
    samples, read_times = measure.output_samples(columns, PERIOD, 50, vdd)
    assert np.all(np.isnan(samples[:3]))
    assert samples[20] == pytest.approx(0.020, abs=1e-4)
    assert np.all(np.isfinite(read_times[4:49]))


def hold_record(width, disable_phase, last_level=-0.150, vdd=1.2, frames=30):
    """en rises at 5 periods and falls disable_phase periods after the last hold rises, which lasts `width`
    periods; every earlier pulse lasts one period, and the next stage holds -150 mV except at the last fall."""
    time = np.arange(0, (frames * 3 + 12) * PERIOD, PERIOD / 50)
    enable_time = 5 * PERIOD
    rises = enable_time + (np.arange(3, frames) * 3 + 1) * PERIOD
    last = rises[-1]
    hold = np.zeros_like(time)
    for rise in rises[:-1]:
        hold[(time > rise) & (time < rise + PERIOD)] = vdd
    hold[(time > last) & (time < last + width * PERIOD)] = vdd
    en = np.where((time > enable_time) & (time < last + disable_phase * PERIOD), vdd, 0.0)
    level = np.where(time > last + width * PERIOD, last_level, -0.150)
    return {"time": time, "en": en, "hold": hold, "loadp": 0.4 + level / 2, "loadn": 0.4 - level / 2}


def test_last_hold_reads_a_cut_pulse_and_its_sample():
    print("en falls 0.17 periods into the last hold pulse, which ends with it")
    figures = measure.last_hold(hold_record(0.18, 0.17, last_level=-0.097), PERIOD, 1.2)
    assert figures["width_periods"] == pytest.approx(0.18, abs=0.02)
    assert figures["disable_periods"] == pytest.approx(0.17, abs=0.02)
    assert figures["error_pct"] == pytest.approx(100 * 0.053 / 0.6, abs=0.01)

    # a whole pulse and a settled sample, and the same error of either sign
    whole = measure.last_hold(hold_record(1.0, 0.17), PERIOD, 1.2)
    assert whole["width_periods"] == pytest.approx(1.0, abs=0.02) and whole["error_pct"] == pytest.approx(0, abs=1e-9)
    high = measure.last_hold(hold_record(1.0, 0.5, last_level=-0.144), PERIOD, 1.2)
    low = measure.last_hold(hold_record(1.0, 0.5, last_level=-0.156), PERIOD, 1.2)
    assert high["error_pct"] == pytest.approx(1.0, abs=0.01) and low["error_pct"] == pytest.approx(1.0, abs=0.01)
    assert high["disable_periods"] == pytest.approx(0.5, abs=0.02)


def test_last_hold_fails_when_en_falls_outside_a_pulse_or_the_record_is_short():
    record = hold_record(1.0, 1.6)
    with pytest.raises(ValueError):
        measure.last_hold(record, PERIOD, 1.2)
    record = hold_record(1.0, 0.2)
    short = {name: values[record["time"] < record["time"][-1] - 8.6 * PERIOD] for name, values in record.items()}
    with pytest.raises(ValueError):
        measure.last_hold(short, PERIOD, 1.2)
    never = hold_record(1.0, 0.2)
    never["en"] = np.where(never["time"] > 5 * PERIOD, 1.2, 0.0)
    with pytest.raises(ValueError):
        measure.last_hold(never, PERIOD, 1.2)


# tap charge gain
def tap_charges(gain, late, capacitance=60e-15, amplitude=0.15, offset=2e-17):
    """Charges of a tap that samples the bench's alias sine late by `late` with the given gain."""
    period = prototype.BENCH_PERIOD[1]
    frequency = (1 + 1 / 64) / (3 * period)
    times = (np.arange(1, 17) * 12 + 4) * period
    charges = capacitance * amplitude * gain * np.sin(2 * np.pi * frequency * (times - late)) + offset
    return times, charges, frequency


def test_tap_gain_recovers_gain_and_delay():
    print("tap with gain 0.995 sampling 150 ps late")
    times, charges, frequency = tap_charges(0.995, 150e-12)
    gain = measure.tap_charge_gain(times, charges, frequency, 0.15, 60e-15)
    assert abs(gain) == pytest.approx(0.995, rel=1e-9)
    assert -np.angle(gain) / (2 * np.pi * frequency) == pytest.approx(150e-12, rel=1e-6)


def test_tap_gain_sees_a_factor_of_two_and_an_early_tap():
    times, charges, frequency = tap_charges(1.0, -40e-12)
    assert abs(measure.tap_charge_gain(times, charges, frequency, 0.15, 30e-15)) == pytest.approx(2.0, rel=1e-9)
    early = measure.tap_charge_gain(times, charges, frequency, 0.15, 60e-15)
    assert -np.angle(early) / (2 * np.pi * frequency) == pytest.approx(-40e-12, rel=1e-6)


def test_tap_gain_fails_on_garbled_or_short_records():
    times, charges, frequency = tap_charges(1.0, 0.0)
    garbled = charges + np.random.default_rng(3).normal(0, 3e-15, len(charges))
    with pytest.raises(ValueError):
        measure.tap_charge_gain(times, garbled, frequency, 0.15, 60e-15)
    missing = charges.copy()
    missing[4] = np.nan
    with pytest.raises(ValueError):
        measure.tap_charge_gain(times, missing, frequency, 0.15, 60e-15)
    with pytest.raises(ValueError):
        measure.tap_charge_gain(times[:5], charges[:5], frequency, 0.15, 60e-15)
    with pytest.raises(ValueError):
        measure.tap_charge_gain(times, charges, frequency, 0.15, 0.0)


def test_gain_spread_takes_the_widest_pair_in_either_order():
    gains = [1.0, 1.0005 * np.exp(-1j * 0.001), 0.9995]
    expected = 100 * abs(gains[1] - gains[2]) / np.mean(np.abs(gains))
    assert measure.gain_spread_pct(gains) == pytest.approx(expected)
    assert measure.gain_spread_pct(gains[::-1]) == pytest.approx(expected)
    with pytest.raises(ValueError):
        measure.gain_spread_pct([1.0])
    with pytest.raises(ValueError):
        measure.gain_spread_pct([1.0, np.nan])


def test_held_charge_gain_on_a_known_branch():
    charges = np.full(12, 0.98 * 650e-15 * 0.15)
    print("branch delivering 98 % of C x V")
    assert measure.held_charge_gain(charges, 0.15, 650e-15) == pytest.approx(0.98, rel=1e-9)
    assert measure.held_charge_gain(charges, 0.15, 325e-15) == pytest.approx(1.96, rel=1e-9)
    assert measure.held_charge_gain(-charges, 0.15, 650e-15) == pytest.approx(-0.98, rel=1e-9)


def test_held_charge_gain_fails_on_wandering_or_garbled_charges():
    charges = np.full(12, 1e-13)
    wandering = charges * np.linspace(0.9, 1.1, 12)
    with pytest.raises(ValueError):
        measure.held_charge_gain(wandering, 0.15, 650e-15)
    garbled = charges.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        measure.held_charge_gain(garbled, 0.15, 650e-15)
    with pytest.raises(ValueError):
        measure.held_charge_gain(charges[:5], 0.15, 650e-15)
