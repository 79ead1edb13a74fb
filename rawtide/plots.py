"""Datasheet plots from the typical-corner runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rawtide import measure, post, prototype


def newest(folder, name):
    found = sorted(Path(folder).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        raise FileNotFoundError(f"no {name} under {folder}")
    return found[-1]


def burst_samples(folder, name, count):
    """Output samples of the newest burst-range record called name under folder, with its columns."""
    path = newest(folder, name)
    print(f"reading {path}")
    return post.read_record(path, 1, count, 1.2)


def step_plot(run_folder, out):
    period = prototype.BENCH_PERIOD[1]
    samples, read_times, columns = burst_samples(run_folder, "run.txt", post.RUN_SAMPLES)
    enable = measure.crossings(columns["time"], columns["en"], 0.6, rising=True)[0]
    step_time = enable + (3 * post.STEP_AFTER_SAMPLE + 0.5) * period
    expected = measure.prototype_levels(read_times, step_time, post.HALF_SCALE, -post.HALF_SCALE, period)
    index = np.arange(1, post.RUN_SAMPLES + 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(index, 1000 * samples, "o", markersize=3, label="transistors, tt, burst range")
    axis.plot(index, 1000 * expected, "-", linewidth=1, label="prototype")
    axis.set_xlabel("output sample after en")
    axis.set_ylabel("differential output (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "step_response.png")
    plt.close(figure)


def alias_plot(alias_folder, out):
    samples, _, _ = burst_samples(alias_folder, "alias.txt", post.ALIAS_SAMPLES)
    record = post.alias_record(samples)
    spectrum = np.abs(np.fft.rfft(record - np.mean(record))) / 32
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.stem(np.arange(len(spectrum)), 20 * np.log10(np.maximum(spectrum, 1e-7) / 0.15), basefmt=" ", bottom=-120)
    axis.set_xlabel("output frequency (F_s/64)")
    axis.set_ylabel("amplitude re 150 mV (dB)")
    axis.set_ylim(-120, 5)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "alias_spectrum.png")
    plt.close(figure)


def main(argv=None):
    run_folder, alias_folder, out = (argv or sys.argv[1:])[:3]
    out = Path(out)
    out.mkdir(exist_ok=True)
    step_plot(run_folder, out)
    alias_plot(alias_folder, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
