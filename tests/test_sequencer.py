"""Sequencer phase rules, run in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

from rawtide import phase_map

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer_map.sv", "rtl/sequencer.sv", "tests/logic/sequencer_trace.sv"]


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path_factory.mktemp("icarus") / "trace.vvp"
    print("compiling the sequencer trace in Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    slots = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "slot":
            continue
        time, clock, enable, vector = int(words[1]), words[2], words[3], words[4]
        slots.append((time, clock == "1", enable == "1", vector))
    if len(slots) < 100:
        pytest.fail(f"the trace has only {len(slots)} slots")
    print(f"read {len(slots)} half periods")
    return slots


def running_slots(trace):
    """Slots from the first active output while en is high, with each switch group's state."""
    rows = []
    for time, clock_high, enable, vector in trace:
        if not enable or "x" in vector or "z" in vector:
            continue
        bits = phase_map.from_port(vector)
        rows.append((time, clock_high, bits, phase_map.closed_switches(bits, clock_high)))
    first = next(index for index, row in enumerate(rows) if any(row[2]))
    return rows[first:]


def steady_slots(trace):
    """Running slots from the second frame up to the restart that the range change causes."""
    rows = running_slots(trace)
    end = next((index for index, row in enumerate(rows) if index > 12 and not any(row[2])), len(rows))
    return rows[12:end]


def test_outputs_known_once_enabled(trace):
    enabled = [vector for _, _, enable, vector in trace if enable]
    assert enabled, "en never rose"
    assert all("x" not in vector and "z" not in vector for vector in enabled)


def test_conflicting_switches_keep_half_period_apart(trace):
    rows = running_slots(trace)
    misses = []
    for first, second in phase_map.conflicts():
        for before, after in zip(rows, rows[1:]):
            for one, other in ((first, second), (second, first)):
                if after[3][one] and after[3][other]:
                    misses.append(f"{one} and {other} closed together at {after[0]} ps")
                opened = before[3][one] and not after[3][one]
                if opened and after[3][other] and not before[3][other]:
                    misses.append(f"{other} closes as {one} opens at {after[0]} ps")
    assert not misses, "\n".join(sorted(set(misses))[:20])


def test_common_mode_refresh_alternates_every_half_period(trace):
    rows = steady_slots(trace)
    for row in rows:
        assert row[3]["cmfb.refresh"] != row[3]["cmfb.share"], f"common-mode phases overlap or stop at {row[0]} ps"


def test_every_tap_copy_tracks_half_a_period_and_samples_on_time(trace):
    rows = steady_slots(trace)
    copies = [(f"x{index}", delay, 2 * delay) for index, (delay, _, _) in enumerate(phase_map.X_TAPS)]
    copies += [(f"y{index}", 0, 3) for index in range(phase_map.Y_TAPS)]
    checked = 0
    for name, delay, slots_to_dump in copies:
        for position in range(1, len(rows) - 8):
            closing = rows[position - 1][3][f"{name}.bottom"] and not rows[position][3][f"{name}.bottom"]
            if not closing:
                continue
            # bottom plate opens at a rising edge, with the top plate closed through the window and past it
            assert rows[position][1], f"{name} samples at a falling edge at {rows[position][0]} ps"
            assert rows[position - 1][3][f"{name}.top"] and rows[position][3][f"{name}.top"], f"{name} top plate not closed around its sample"

            # charge reaches the integrator exactly as many slots later as its delay demands
            dump = next((later for later in range(position, len(rows)) if rows[later][3][f"{name}.dump"]), None)
            if dump is None:
                continue
            assert dump - position == slots_to_dump, f"{name} (z^-{delay}) dumps {dump - position} slots after sampling"
            checked += 1
    assert checked > 30, f"only {checked} tap samples were checked"


def test_bottom_plates_never_float_while_a_tap_tracks(trace):
    rows = steady_slots(trace)
    names = [f"x{index}" for index in range(len(phase_map.X_TAPS))] + [f"y{index}" for index in range(phase_map.Y_TAPS)]
    print("top plates close together with their bottom plates, one slot before the sample")
    checked = 0
    for name in names:
        for before, after in zip(rows, rows[1:]):
            if after[3][f"{name}.top"] and not before[3][f"{name}.top"]:
                assert after[3][f"{name}.bottom"], f"{name} tracks with its bottom plates open at {after[0]} ps"
                checked += 1
    assert checked > 30, f"only {checked} track starts were checked"


def test_every_input_sample_reaches_the_two_x_taps_that_use_it(trace):
    rows = steady_slots(trace)
    edges = 0
    for before, after in zip(rows, rows[1:]):
        if not after[1]:
            continue
        sampled = [index for index in range(len(phase_map.X_TAPS))
                   if before[3][f"x{index}.bottom"] and not after[3][f"x{index}.bottom"]]
        delays = sorted(phase_map.X_TAPS[index][0] for index in sampled)
        assert len(delays) == 2 and delays[1] - delays[0] == 3, f"X taps z^-{delays} sample at {after[0]} ps"
        edges += 1
    assert edges > 50


def test_hold_falls_half_a_period_before_tracking(trace):
    rows = running_slots(trace)
    falls = 0
    for position in range(1, len(rows) - 1):
        if rows[position - 1][2][phase_map.HOLD] and not rows[position][2][phase_map.HOLD]:
            falls += 1
            assert rows[position][1], "hold falls at a falling clock edge"
            assert not rows[position][3]["sh.track"], "the sample-and-hold tracks as hold falls"
            assert rows[position + 1][3]["sh.track"] or not rows[position + 1][2][phase_map.S_WINDOW], "tracking does not follow"
    assert falls > 20, f"only {falls} hold pulses"


def test_powers_down_and_restarts_on_range_change(trace):
    after_disable = [phase_map.from_port(vector) for _, _, enable, vector in trace[-6:] if not enable]
    assert after_disable and not any(any(bits) for bits in after_disable), "a switch stays closed with en low"
    quiet = 0
    enabled = [phase_map.from_port(vector) for _, _, enable, vector in trace if enable and "x" not in vector]
    for bits, previous in zip(enabled[1:], enabled):
        if not any(bits) and any(previous):
            quiet += 1
    assert quiet == 1, f"expected one restart after the range change, saw {quiet}"
