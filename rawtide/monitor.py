"""Monitoring-range alias at full scale"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rawtide import measure, prototype

TONE_FREQUENCY = 380.6e3
TONE_AMPLITUDE = 0.3        # differential, full scale
SETTLE_SAMPLES = 40         # output samples from the first hold to the start of the fit
RECORD = "monitor_alias.txt"
COLUMNS = ["en", "hold", "loadp", "loadn"]


def fold(frequency, rate):
    """Frequency that a tone lands on when sampled at rate, between 0 and rate / 2."""
    return abs(frequency - rate * round(frequency / rate))


def landing_frequencies(tone_frequency, master_rate):
    """Output frequencies of the tone's image and of its third-order product, which the taps make at the
    master rate before the loop decimates."""
    output_rate = master_rate / prototype.M
    image = fold(tone_frequency, output_rate)
    product = fold(fold(3 * tone_frequency, master_rate), output_rate)
    return image, product


def window_length(image, output_rate):
    """Fewest output samples that hold a whole cycle of the image."""
    if not image > 0:
        raise ValueError(f"the tone lands at {image} Hz, so no window holds a cycle of it")
    return math.ceil(output_rate / image)


def fit_tones(samples, frequencies, output_rate):
    """Least-squares amplitudes of tones at known frequencies (Hz) with a constant, and the rms residual."""
    count = len(samples)
    return measure.tone_amplitudes(samples, [frequency / output_rate * count for frequency in frequencies])


def alias_figures(samples, period=prototype.BENCH_PERIOD[0], tone_frequency=TONE_FREQUENCY,
                  amplitude=TONE_AMPLITUDE, settle=SETTLE_SAMPLES, max_residual=0.01):
    """Image and third-order product of the tone in dB against its amplitude, and both as one power sum.
    The fit starts `settle` samples after the first present sample and spans one whole cycle of the image.
    A window that DC and the two tones leave more than max_residual of the input unexplained fails."""
    samples = np.asarray(samples, dtype=float)
    output_rate = 1 / (prototype.M * period)
    image, product = landing_frequencies(tone_frequency, 1 / period)
    length = window_length(image, output_rate)
    window = measure.record_after_start(samples, settle, length)
    print(f"image {image:.1f} Hz, product {product:.1f} Hz")
    (image_out, product_out), residual = fit_tones(window, [image, product], output_rate)
    if residual > max_residual * amplitude:
        raise ValueError(f"the record is not DC and two tones: residual {residual:.3g} V")
    return {
        "tone_db": 20 * math.log10(max(image_out, 1e-12) / amplitude),
        "product_db": 20 * math.log10(max(product_out, 1e-12) / amplitude),
        "combined_db": 20 * math.log10(max(math.hypot(image_out, product_out), 1e-12) / amplitude),
        "residual_db": 20 * math.log10(max(residual, 1e-12) / amplitude),
    }


def bench_figures(folder, vdd, period=prototype.BENCH_PERIOD[0]):
    """Figures of the monitor_alias bench from the record it wrote in folder."""
    columns = measure.read_wrdata(Path(folder) / RECORD, COLUMNS)
    count = int((columns["time"][-1] - columns["time"][0]) / (prototype.M * period)) + 1
    samples, _ = measure.output_samples(columns, period, count, vdd)
    print(f"read {np.count_nonzero(np.isfinite(samples))} of {count} output samples")
    return alias_figures(samples, period)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the monitoring-range alias figures of a full-scale tone")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fast = int(round(float(os.environ.get("SIGNOFF_FAST", "0"))))
    if fast != 0:
        raise ValueError(f"the bench is the monitoring range's, and was run with fast = {fast}")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.2
    print(f"measuring monitor_alias in {folder}")
    figures = bench_figures(folder, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
