"""Tap bench figures and its deck writer against records with known answers"""

import math

import numpy as np
import pytest

from rawtide import post, prototype, tap_deck

CAPACITANCE = {"x1": 28.9e-15, "x2": 55.3e-15, "x3": 73.5e-15, "x4": 50.7e-15, "x5": 24.3e-15, "x6": 5.9e-15,
               "y0": 3.2e-15, "a": 588e-15, "c": 239e-15}


def write_tap_record(folder, fast, amplitude, gains, delays, cycles=17):
    """A tap.txt as the bench writes it, for taps of the given gains sampling late by the given delays and
    branches delivering their gain times C x amplitude at every dump."""
    period = prototype.BENCH_PERIOD[fast]
    cycle = post.TAP_CYCLE_PERIODS * period
    frequency = (1 + 1 / 64) / (prototype.M * period)
    boundaries = np.arange(cycles + 1) * cycle
    time = np.append(boundaries, cycles * cycle + period / 2)
    columns = []
    for name in post.TAP_NAMES:
        scale = gains[name] * CAPACITANCE[name] * amplitude
        if name in post.BRANCH_NAMES:
            charges = np.full(cycles, scale)
        else:
            sampled = boundaries[:-1] + post.TAP_SAMPLE_SLOT * period / 2
            charges = scale * np.sin(2 * np.pi * frequency * (sampled - delays[name])) + 3e-18
        charges[0] = 0.0
        differential = np.append(np.concatenate([[0.0], np.cumsum(charges)]), 0.0) / post.TAP_FEEDBACK
        differential[-1] = differential[-2]
        columns += [differential / 2, -differential / 2]
    for name in post.TAP_NAMES:
        columns.append(np.where(time > 0, -CAPACITANCE[name] / post.TAP_FEEDBACK, 0.0))
    with open(folder / "tap.txt", "w") as handle:
        for index, when in enumerate(time):
            handle.write(" ".join(f"{when:.12e} {column[index]:.12e}" for column in columns) + "\n")
    return frequency


GAINS = {"x1": 0.999, "x2": 0.998, "x3": 1.0, "x4": 0.997, "x5": 0.990, "x6": 1.002, "y0": 0.995, "a": 0.9993, "c": 0.9985}
DELAYS = {"x1": 0.0, "x2": 20e-12, "x3": -30e-12, "x4": 0.0, "x5": 100e-12, "x6": 0.0, "y0": 50e-12}


@pytest.mark.parametrize("fast", [0, 1])
def test_tap_figures_recover_every_gain_and_phase(tmp_path, fast):
    print(f"tap record with known gains and delays, fast = {fast}")
    frequency = write_tap_record(tmp_path, fast, 0.3, GAINS, DELAYS)
    figures = post.tap_figures(tmp_path, fast, 1.2, 0.3)
    for name in post.TAP_NAMES:
        assert figures[f"gain_{name}"] == pytest.approx(GAINS[name], rel=1e-6)
        phase = -2 * np.pi * frequency * DELAYS.get(name, 0.0)
        assert figures[f"phase_{name}_mrad"] == pytest.approx(1000 * phase, abs=1e-4)
    assert figures["phase_x5_mrad"] < 0 < figures["phase_x3_mrad"]
    x_gains = [GAINS[name] * np.exp(-2j * np.pi * frequency * DELAYS[name]) for name in post.TAP_NAMES[:6]]
    assert figures["spread_pct"] == pytest.approx(100 * max(abs(a - b) for a in x_gains for b in x_gains)
                                                  / np.mean(np.abs(x_gains)), rel=1e-5)
    assert figures["branch_error_pct"] == pytest.approx(100 * abs(GAINS["a"] / np.mean(np.abs(x_gains)) - 1), rel=1e-5)


def test_tap_figures_scale_with_the_tone(tmp_path):
    print("record made at full scale, read as half scale")
    write_tap_record(tmp_path, 0, 0.3, GAINS, DELAYS)
    figures = post.tap_figures(tmp_path, 0, 1.2, 0.15)
    assert figures["gain_x3"] == pytest.approx(2.0, rel=1e-6)
    assert figures["gain_a"] == pytest.approx(2 * GAINS["a"], rel=1e-6)


def test_branch_delivering_the_wrong_sign_reads_half_a_turn(tmp_path):
    write_tap_record(tmp_path, 1, 0.15, GAINS | {"c": -0.9985}, DELAYS)
    figures = post.tap_figures(tmp_path, 1, 1.2, 0.15)
    assert figures["phase_c_mrad"] == pytest.approx(1000 * math.pi)
    assert figures["phase_a_mrad"] == 0.0


def test_tap_figures_fail_on_a_short_or_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.tap_figures(tmp_path, 0, 1.2, 0.3)
    write_tap_record(tmp_path, 0, 0.3, GAINS, DELAYS, cycles=6)
    with pytest.raises(ValueError):
        post.tap_figures(tmp_path, 0, 1.2, 0.3)
    write_tap_record(tmp_path, 0, 0.3, GAINS, DELAYS)
    with pytest.raises(ValueError):
        post.tap_figures(tmp_path, 0, 1.2, 0.0)


def test_tone_must_come_from_the_row(monkeypatch, tmp_path):
    print("tap figures without SIGNOFF_TONE, then with a garbled one")
    write_tap_record(tmp_path, 0, 0.3, GAINS, DELAYS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FAST", "0")
    monkeypatch.delenv("SIGNOFF_TONE", raising=False)
    with pytest.raises(KeyError):
        post.main(["tap"])
    monkeypatch.setenv("SIGNOFF_TONE", "full")
    with pytest.raises(ValueError):
        post.main(["tap"])
    monkeypatch.setenv("SIGNOFF_TONE", "0.3")
    assert post.main(["tap"]) == 0
    assert post.bench_parameter("tone") == 0.3


def test_command_deck_wraps_the_shared_circuit(tmp_path):
    print("tap deck around a header and a netlist")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    path = tap_deck.write_deck(tmp_path, header, netlist)
    lines = path.read_text().split("\n")
    assert lines[0] == "Tap charge gain"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"', f'.include "{tap_deck.CIRCUIT}"']
    assert not any(line.startswith(".param") for line in lines)
    assert lines.index(".control") > lines.index(includes[-1])
    assert any(line.startswith("wrdata tap.txt out1p") for line in lines)
    assert lines[-2] == ".end"


def test_command_deck_needs_the_bench_control_block():
    with pytest.raises(ValueError):
        tap_deck.control_block("Tap charge gain\n.tran 1n 1u\n.end\n")
    with pytest.raises(ValueError):
        tap_deck.control_block(".control\nrun\nwrdata other.txt v(a)\n.endc\n")
