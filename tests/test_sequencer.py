"""Sequencer phase rules, run in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

from rawtide import phase_map

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer_map.sv", "rtl/sequencer.sv"]


def run_testbench(tmp_path_factory, name):
    """Printed output of tests/logic/NAME.sv around the sequencer, compiled and run in Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path_factory.mktemp("icarus") / f"{name}.vvp"
    print(f"compiling {name} in Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES, f"tests/logic/{name}.sv"], cwd=ROOT, check=True)
    return subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, check=True, capture_output=True, text=True).stdout


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    output = run_testbench(tmp_path_factory, "sequencer_trace")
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
    first = next(index for index, row in enumerate(rows) if any(row[2][:phase_map.PHASES]))
    return rows[first:]


def steady_slots(trace):
    """Running slots from the second frame up to the restart that the range change causes."""
    rows = running_slots(trace)
    end = next((index for index, row in enumerate(rows) if index > 12 and not any(row[2][:phase_map.PHASES])), len(rows))
    return rows[12:end]


def test_outputs_known_once_enabled(trace):
    enabled = [vector for _, _, enable, vector in trace if enable]
    assert enabled, "en never rose"
    assert all("x" not in vector and "z" not in vector for vector in enabled)


def test_awake_is_high_while_en_is_high(trace):
    enabled = [phase_map.from_port(vector) for _, _, enable, vector in trace if enable]
    print(f"awake in {len(enabled)} slots with en high")
    assert all(bits[phase_map.AWAKE] for bits in enabled), "the bias or the driver's clock is off while en is high"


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
        if not any(bits[:phase_map.PHASES]) and any(previous[:phase_map.PHASES]):
            quiet += 1
    assert quiet == 1, f"expected one restart after the range change, saw {quiet}"


@pytest.fixture(scope="module")
def disable_events(tmp_path_factory):
    """Each of ten power-downs at different phases of the frame: the edges of hold and awake after en falls,
    and the rise of the hold pulse that is high as en falls (None where hold is low then)."""
    output = run_testbench(tmp_path_factory, "sequencer_disable")
    cases, events, hold_rise = [], [], None
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("hold", "awake"):
            events.append((float(words[2]), words[0], words[1]))
            if words[0] == "hold":
                hold_rise = float(words[2]) if words[1] == "1" else None
        elif words and words[0] == "disable":
            cases.append({"offset": float(words[1]), "time": float(words[2]), "hold_rise": hold_rise, "events": []})
            events = cases[-1]["events"]
        elif words and words[0] == "quiet":
            cases[-1]["quiet"] = words[1]
            events = []
    if len(cases) != 10 or any("quiet" not in case for case in cases):
        pytest.fail(f"the power-down trace holds {len(cases)} complete cases of 10")
    return cases


def test_hold_pulse_in_progress_finishes_when_en_falls(disable_events):
    period = 10.0
    finished = 0
    for case in disable_events:
        rise = case["hold_rise"]
        hold_edges = [(time, level) for time, name, level in case["events"] if name == "hold"]
        awake_falls = [time for time, name, level in case["events"] if name == "awake" and level == "0"]
        assert len(awake_falls) == 1, f"awake falls {len(awake_falls)} times after en falls at {case['offset']} periods"
        if rise is None:
            print(f"en falls {case['offset']:+.2f} periods from a hold rise, outside the pulse")
            assert not hold_edges, f"hold moves after en falls outside a pulse ({case['offset']} periods)"
            assert awake_falls[0] - case["time"] <= period / 2 + 1e-6
            continue
        print(f"en falls {case['offset']:+.2f} periods after hold rises, inside the pulse")
        assert [level for _, level in hold_edges] == ["0"], f"hold after en falls at {case['offset']} periods: {hold_edges}"
        assert hold_edges[0][0] - rise == pytest.approx(period, abs=1e-3), "the hold pulse is cut short"
        assert awake_falls[0] - hold_edges[0][0] == pytest.approx(period / 2, abs=1e-3), "awake does not outlast hold by half a period"
        finished += 1
    assert finished == 7, f"{finished} of the ten cases fell inside a hold pulse, the trace sets seven"


def test_every_phase_and_awake_clear_after_power_down(disable_events):
    for case in disable_events:
        bits = phase_map.from_port(case["quiet"])
        assert not any(bits), f"bits {[index for index, bit in enumerate(bits) if bit]} set after en fell at {case['offset']} periods"
