"""Phase margin of the drawn integrator"""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "integrator_pm.py"
NETLISTS = {
    "merged": ROOT / "build" / "extracted" / "integrator_d_fingers.spice",
    "per finger": ROOT / "build" / "extracted" / "integrator_d.spice",
}
FIGURES = ("crossover_integrate_mhz", "pm_integrate_deg", "crossover_hold_mhz", "pm_hold_deg", "pm_deg")

LOG = """opening the loop
case integrate crossover_mhz 45.6983 margin_deg 82.5855
case hold crossover_mhz 92.5833 margin_deg 80.7177
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("integrator_pm", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_range_is_read_from_either_spelling_of_fast():
    bench = load_bench()
    assert bench.bias_current("0") == bench.bias_current("0.0") == "0.625u"
    assert bench.bias_current("1") == bench.bias_current("1.0") == "20u"
    for garbled in ("", "0.5", "2", "burst"):
        with pytest.raises(ValueError):
            bench.bias_current(garbled)


def test_margins_are_read_from_the_log_and_bad_logs_fail():
    bench = load_bench()
    found = bench.read_margins(LOG)
    assert found["integrate"] == pytest.approx((45.6983, 82.5855))
    assert found["hold"] == pytest.approx((92.5833, 80.7177))
    for bad in (LOG.replace("case hold crossover_mhz 92.5833 margin_deg 80.7177", "case hold no crossover"),
                LOG.replace("80.7177", "nan"),
                LOG + "Error: no such vector\n"):
        with pytest.raises(ValueError):
            bench.read_margins(bad)


def kit_setup(folder):
    """Typical-corner header and ngspice start-up file for a bench run outside signoff."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'models' / 'cornerRES.lib'} res_typ",
        f".lib {models / 'models' / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    osdi = [f"osdi {models / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
    return header


def run_bench(name, netlist, fast, folder):
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(kit_setup(folder)), SIGNOFF_CORNER="tt", SIGNOFF_FAST=fast)
    print(f"running the bench on the {name} netlist, fast = {fast}")
    done = subprocess.run(["python3", str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, f"{name}, fast = {fast}: {done.stdout}{done.stderr}"
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert set(figures) == set(FIGURES), done.stdout
    assert all(math.isfinite(value) for value in figures.values())
    return figures


@pytest.mark.parametrize("fast", ["1", "0"])
def test_merged_and_per_finger_netlists_give_finite_margins(fast, tmp_path):
    for name, netlist in NETLISTS.items():
        assert netlist.is_file(), f"{netlist} is missing; run make extract"
    figures = {name: run_bench(name, netlist, fast, tmp_path / name.replace(" ", "_"))
               for name, netlist in NETLISTS.items()}

    # the hold network must carry no capacitor of its own
    deck = (tmp_path / "merged" / "pm.sp").read_text()
    hold = deck[deck.index(".subckt loopcase_hold"):deck.index(".ends loopcase_hold")]
    assert not re.search(r"(?mi)^c", hold)

    print(f"tt, fast = {fast}:")
    print(f"  {'netlist':10s} " + " ".join(f"{key:>23s}" for key in FIGURES))
    for name, values in figures.items():
        print(f"  {name:10s} " + " ".join(f"{values[key]:23.2f}" for key in FIGURES))
    difference = figures["merged"]["pm_deg"] - figures["per finger"]["pm_deg"]
    print(f"  pm_deg merged minus per finger: {difference:+.2f} deg")
