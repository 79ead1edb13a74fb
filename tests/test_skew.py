"""Skew copies of the tap networks"""

import re

import pytest

from rawtide import skew

NETWORK = """* X tap network
.subckt network_x inp inn sump sumn vcmx bottom1a top1a bottom2a top2a dump vss
Xtap1a inp inn sump sumn vcmx bottom1a top1a dump vss tap_x1
Xtap2a inp inn sump sumn vcmx bottom2a top2a dump vss tap_x2
.ends network_x
"""


def test_each_bottom_line_gets_its_own_delay():
    text = skew.delay_lines(NETWORK, "network_x", {"bottom1a": 30, "bottom2a": 130}, define=True)
    print(text)
    assert "Xtap1a inp inn sump sumn vcmx bottom1a_late top1a" in text
    assert "Xtap2a inp inn sump sumn vcmx bottom2a_late top2a" in text
    delays = dict(re.findall(r"^Xlate_(\w+) .* rc=([\d.]+)p$", text, re.M))
    assert float(delays["bottom2a"]) - float(delays["bottom1a"]) == pytest.approx(100 / 0.6931, rel=1e-3)
    assert text.count(".subckt line_delay") == 1


def test_lines_without_a_delay_stay_as_drawn():
    text = skew.delay_lines(NETWORK, "network_x", {"bottom2a": 80})
    assert "Xtap1a inp inn sump sumn vcmx bottom1a top1a" in text
    assert ".subckt line_delay" not in text


def test_pattern_is_fixed_and_uses_both_signs():
    names = skew.bottom_lines(NETWORK) + ["bottom3a", "bottom4a", "bottom5a", "bottom6a"]
    first, second = skew.skew_pattern(names), skew.skew_pattern(names)
    assert first == second
    assert set(first.values()) == {-skew.SKEW_PS, skew.SKEW_PS}


def test_missing_part_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(skew, "PARTS", ["no_such_folder"])
    with pytest.raises(FileNotFoundError):
        skew.prepare(tmp_path / "copy", {})


def test_alias_log_is_read_and_a_failed_run_fails(tmp_path):
    (tmp_path / "alias.log").write_text(
        "alias tt: delay_bottom1a_late=9.4e-11, delay_bottoma_late=8.5e-11, rejection_db=60.427\n"
        "row function_tt, met on the schematic: 60.4269 dB (at least 50) at tt\n")
    rejection, delays = skew.read_alias(tmp_path)
    assert rejection == pytest.approx(60.427)
    assert delays == pytest.approx({"bottom1a_late": 94.0, "bottoma_late": 85.0})
    (tmp_path / "alias.log").write_text("alias tt: ngspice: Error: timestep too small\n")
    with pytest.raises(RuntimeError):
        skew.read_alias(tmp_path)
