"""Bench decks agree with the measurement code"""

import re
from pathlib import Path

import pytest

from rawtide import prototype

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench", ["run", "alias", "offset"])
def test_bench_period_matches_the_measurement(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(r"^\.param period=\{fast > 0\.5 \? (\S+)n : (\S+)n\}", text, re.M)
    assert found, f"{bench}.sp does not set the master period from fast"
    burst, monitor = (float(value) * 1e-9 for value in found.groups())
    print(f"{bench}: burst {burst:.6g} s, monitoring {monitor:.6g} s")
    assert burst == pytest.approx(prototype.BENCH_PERIOD[1], rel=1e-9)
    assert monitor == pytest.approx(prototype.BENCH_PERIOD[0], rel=1e-9)
    for period, rate in ((burst, prototype.MASTER_RATE[1]), (monitor, prototype.MASTER_RATE[0])):
        assert abs(period * rate - 1) < 1e-4


@pytest.mark.parametrize("bench", ["run", "alias", "offset"])
def test_bench_runs_its_transient_once(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    assert "run" in control.split() and control.split()[-1] == "quit"


def test_tap_bench_matches_its_measurement():
    from rawtide import post
    text = (ROOT / "benches" / "tap_circuit.spice").read_text()
    assert re.search(r"^\.param cycle=\{(\d+)\*slot\}", text, re.M).group(1) == str(2 * post.TAP_CYCLE_PERIODS)
    assert float(re.search(r"^\.param feedback=(\S+)p$", text, re.M).group(1)) * 1e-12 == pytest.approx(post.TAP_FEEDBACK)
    assert re.search(r"^Xwindow window_n phase_line opens=\d+ closes=(\d+)$", text, re.M).group(1) == str(post.TAP_SAMPLE_SLOT)
    # the taps track from the bottom-plate half of the window, as the sequencer drives them
    track = re.search(r"^Xtrack track_n phase_line opens=(\d+) closes=(\d+)$", text, re.M)
    assert [int(slot) for slot in track.groups()] == [post.TAP_SAMPLE_SLOT - 1, post.TAP_SAMPLE_SLOT + 1]
    taps = re.findall(r"^Xtapx?(\w+) inp inn sum\w+ sum\w+ vcmx .* tap_(\w+)$", text, re.M)
    branches = re.findall(r"^Xbranch(\w) branchp branchn .* coupling$", text, re.M)
    assert [name for _, name in taps] + branches == post.TAP_NAMES
    # the branches' retime fires at the rising edge after their arm line rises
    arm = int(re.search(r"^Xbrancharm branch_arm phase_line opens=(\d+) ", text, re.M).group(1))
    assert arm + 1 == post.TAP_SAMPLE_SLOT


def test_tap_bench_leaves_the_row_parameters_to_its_deck():
    circuit = (ROOT / "benches" / "tap_circuit.spice").read_text()
    deck = (ROOT / "benches" / "tap.sp").read_text()
    print("tap bench: fast and tone set in the deck, not in the shared circuit")
    for name in ("fast", "tone", "vdd"):
        assert not re.search(rf"^\.param {name}=", circuit, re.M)
    for name in ("fast", "tone"):
        assert re.search(rf"^\.param {name}=\S+$", deck, re.M)
    assert re.search(r"^\.include benches/tap_circuit\.spice$", deck, re.M)
    assert "{tone/2}" in circuit and "{-tone/2}" in circuit


def deck_periods(bench, name):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(rf"^\.param {name}={{enable_time \+ (\d+)\*period", text, re.M)
    assert found, f"{bench}.sp does not set {name} from enable_time"
    return int(found.group(1))


def test_run_bench_steps_and_stops_where_its_measurement_reads():
    from rawtide import post
    step, arm = deck_periods("run", "step_time"), deck_periods("run", "arm_time")
    print(f"run: step {step} periods, armed to drop en {arm} periods after it rises")
    assert step == 3 * post.STEP_AFTER_SAMPLE
    # last read a quarter period after the fall of hold, 2.2 periods into its output period; en then falls
    # inside the next hold pulse, which starts within three periods of the arming
    assert 3 * (post.RUN_SAMPLES - 1) + 2.5 < arm <= 3 * post.RUN_SAMPLES + 3
    text = (ROOT / "benches" / "run.sp").read_text()
    phase = float(re.search(r"^\.param disable_phase=(\S+)$", text, re.M).group(1))
    assert 0 < phase < 0.5


def test_offset_bench_stops_after_its_last_read():
    from rawtide import post
    stop = deck_periods("offset", "stop_time")
    print(f"offset: stop {stop} periods after enable, last sample {post.OFFSET_LAST_SAMPLE}")
    assert 3 * (post.OFFSET_LAST_SAMPLE - 1) + 2.5 < stop <= 3 * post.OFFSET_LAST_SAMPLE + 3
