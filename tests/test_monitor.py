"""Monitoring-range alias fit against records with known answers"""

import re
from pathlib import Path

import numpy as np
import pytest

from rawtide import monitor, prototype

ROOT = Path(__file__).resolve().parent.parent
PERIOD = prototype.BENCH_PERIOD[0]
OUTPUT_RATE = 1 / (3 * PERIOD)
FIRST_SAMPLE = 8            # output period of the first hold after en, counted from 0
TONE_DB, PRODUCT_DB = -58.9, -52.3


def synthetic_samples(tone_db, product_db, count=170, dc=0.004):
    """Output samples with the bench's image and product, missing before the first hold, and a start-up
    transient that ends exactly where the fit begins."""
    image, product = monitor.landing_frequencies(monitor.TONE_FREQUENCY, 1 / PERIOD)
    index = np.arange(count)
    samples = dc + 0.3 * 10 ** (tone_db / 20) * np.cos(2 * np.pi * image / OUTPUT_RATE * index + 0.7)
    samples += 0.3 * 10 ** (product_db / 20) * np.sin(2 * np.pi * product / OUTPUT_RATE * index - 1.9)
    settling = np.arange(count) - FIRST_SAMPLE
    transient = (settling < monitor.SETTLE_SAMPLES) * 0.1 * 0.8396 ** np.clip(settling, 0, None)
    samples = samples + transient
    samples[:FIRST_SAMPLE] = np.nan
    return samples


def write_record(path, samples, vdd=1.2, columns=4):
    """A wrdata record in the bench's layout, whose n-th hold falls in output period n and reads samples[n]."""
    enable = 4 * PERIOD
    time = np.arange(0, enable + len(samples) * 3 * PERIOD, PERIOD / 20)
    en = np.where(time > enable, vdd, 0.0)
    frame = np.floor((time - enable - 3 * PERIOD) / (3 * PERIOD))
    phase = np.mod(time - enable - 3 * PERIOD, 3 * PERIOD) / PERIOD
    held = np.nan_to_num(samples[np.clip(frame.astype(int) + 1, 0, len(samples) - 1)])
    running = (frame + 1 >= FIRST_SAMPLE) & (time > enable + 3 * PERIOD)
    hold = np.where(running & (phase < 1.0), vdd, 0.0)
    values = [en, hold, 0.4 + held / 2, 0.4 - held / 2][:columns]
    table = np.column_stack([column for value in values for column in (time, value)])
    np.savetxt(path, table)


# frequencies and window
def test_tone_lands_at_the_image_and_its_product():
    image, product = monitor.landing_frequencies(380.6e3, 1 / PERIOD)
    print(f"image {image:.2f} Hz, product {product:.2f} Hz")
    assert image == pytest.approx(3.4e3, abs=1)
    assert product == pytest.approx(10.2e3, abs=1)
    assert monitor.window_length(image, OUTPUT_RATE) == 113


# the fit
def test_known_tone_and_product_come_back():
    print(f"tone {TONE_DB} dB, product {PRODUCT_DB} dB, transient before the window")
    figures = monitor.alias_figures(synthetic_samples(TONE_DB, PRODUCT_DB))
    assert figures["tone_db"] == pytest.approx(TONE_DB, abs=0.05)
    assert figures["product_db"] == pytest.approx(PRODUCT_DB, abs=0.05)
    combined = 10 * np.log10(10 ** (TONE_DB / 10) + 10 ** (PRODUCT_DB / 10))
    assert figures["combined_db"] == pytest.approx(combined, abs=0.05)


def test_swapped_amplitudes_come_back_swapped():
    figures = monitor.alias_figures(synthetic_samples(PRODUCT_DB, TONE_DB))
    assert figures["tone_db"] == pytest.approx(PRODUCT_DB, abs=0.05)
    assert figures["product_db"] == pytest.approx(TONE_DB, abs=0.05)


def test_transient_spoils_a_window_that_starts_early():
    print("fit from 32 samples after the first hold, inside the transient")
    figures = monitor.alias_figures(synthetic_samples(TONE_DB, PRODUCT_DB), settle=32)
    assert abs(figures["tone_db"] - TONE_DB) > 0.2 or abs(figures["product_db"] - PRODUCT_DB) > 0.2


def test_short_garbled_or_missing_records_fail():
    samples = synthetic_samples(TONE_DB, PRODUCT_DB)
    last = FIRST_SAMPLE + monitor.SETTLE_SAMPLES + 113
    monitor.alias_figures(samples[:last])
    with pytest.raises(ValueError):
        monitor.alias_figures(samples[:last - 1])
    missing = samples.copy()
    missing[FIRST_SAMPLE + 100] = np.nan
    with pytest.raises(ValueError):
        monitor.alias_figures(missing)
    garbled = samples + np.random.default_rng(5).normal(0, 0.01, len(samples))
    with pytest.raises(ValueError):
        monitor.alias_figures(garbled)
    with pytest.raises(ValueError):
        monitor.alias_figures(np.full(170, np.nan))


# records on file
def test_record_on_file_gives_the_known_figures(tmp_path):
    print("wrdata record with hold, en and the next stage's plates")
    write_record(tmp_path / monitor.RECORD, synthetic_samples(TONE_DB, PRODUCT_DB))
    figures = monitor.bench_figures(tmp_path, 1.2)
    assert figures["tone_db"] == pytest.approx(TONE_DB, abs=0.05)
    assert figures["product_db"] == pytest.approx(PRODUCT_DB, abs=0.05)


def test_record_with_a_missing_column_or_nan_fails(tmp_path):
    samples = synthetic_samples(TONE_DB, PRODUCT_DB)
    write_record(tmp_path / monitor.RECORD, samples, columns=3)
    with pytest.raises(ValueError):
        monitor.bench_figures(tmp_path, 1.2)
    write_record(tmp_path / monitor.RECORD, samples)
    text = (tmp_path / monitor.RECORD).read_text().splitlines()
    words = text[5000].split()
    words[5] = "nan"
    text[5000] = " ".join(words)
    (tmp_path / monitor.RECORD).write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        monitor.bench_figures(tmp_path, 1.2)
    (tmp_path / monitor.RECORD).unlink()
    with pytest.raises(FileNotFoundError):
        monitor.bench_figures(tmp_path, 1.2)


# the deck and its configuration
def test_deck_matches_the_measurement():
    text = (ROOT / "benches" / "monitor_alias.sp").read_text()
    assert re.search(r"^\.param fast=0$", text, re.M)
    assert re.search(r"^\.param period=\{fast > 0\.5 \? 24\.692n : 868\.056n\}", text, re.M)
    assert float(re.search(r"^\.param tone=(\S+)$", text, re.M).group(1)) == pytest.approx(monitor.TONE_AMPLITUDE)
    assert float(re.search(r"^\.param tone_frequency=(\S+)k$", text, re.M).group(1)) * 1e3 == pytest.approx(monitor.TONE_FREQUENCY)
    assert f"wrdata {monitor.RECORD} " in text

    # last read a quarter period after the fall of hold, 2.2 periods into its output period
    stop = int(re.search(r"^\.param stop_time=\{enable_time \+ (\d+)\*period\}", text, re.M).group(1))
    last = FIRST_SAMPLE + monitor.SETTLE_SAMPLES + 113
    print(f"monitor_alias: stop {stop} periods after enable, last sample {last}")
    assert 3 * (last - 1) + 2.5 < stop <= 3 * last + 3


def test_bench_stays_out_of_the_ci_configurations():
    config = (ROOT / "benches" / "monitor_alias.toml").read_text()
    assert 'deck = "benches/monitor_alias.sp"' in config
    for path in (ROOT / "signoff").glob("*.toml"):
        assert "monitor_alias" not in path.read_text(), f"{path.name} would run the bench in CI"
