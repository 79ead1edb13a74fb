"""Alias rejection with skew on the taps' sampling edges"""

import argparse
import math
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARTS = ["cells", "benches", "signoff", "rtl", "rawtide", "layout", "build/seq.vvp", "build/layout", "build/extracted"]
SKEW_PS = 50
BASE_PS = 80
SEED = 6

# Every bottom line is delayed in both runs, so that the skewed run differs from the equal one only by the
# skew. The edge is rebuilt after the RC, with a slope near that of the phase driver's own edge.
LINE_DELAY = """
* delayed copy of a sampling line
.subckt line_delay line delayed vss rc=100p
Ebuffer near vss line vss 1
Rdelay near slow 1k
Cdelay slow vss {rc/1000}
Bedge delayed vss v = {vdd/2}*(1 + tanh(12*(v(slow) - {vdd/2})))
.ends line_delay
"""


def delay_lines(text, subckt, delays, define=False):
    """Route each tap's bottom line through a line_delay inside the given subcircuit."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"^(Xtap\w+ inp inn sump sumn vcmx )(bottom\w*)( .*)$", line)
        if found and found.group(2) in delays:
            name = found.group(2)
            lines.append(f"Xlate_{name} {name} {name}_late vss line_delay rc={delays[name] / math.log(2):.3f}p")
            line = f"{found.group(1)}{name}_late{found.group(3)}"
        lines.append(line)
        if define and line.startswith(f".ends {subckt}"):
            lines.append(LINE_DELAY)
    return "\n".join(lines) + "\n"


def bottom_lines(text):
    return re.findall(r"^Xtap\w+ inp inn sump sumn vcmx (bottom\w*) ", text, re.M)


def skew_pattern(names, seed=SEED):
    chooser = random.Random(seed)
    return {name: chooser.choice((-SKEW_PS, SKEW_PS)) for name in names}


def prepare(folder, skews):
    """A copy of the project whose tap bottom lines carry BASE_PS plus their skew."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for part in PARTS:
        source = ROOT / part
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing (run make build first)")
        target = folder / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, target)
    probes = []
    for cell, parent in (("network_x", ""), ("network_y", "y")):
        path = folder / "cells" / f"{cell}.spice"
        text = path.read_text()
        delays = {name: BASE_PS + skews.get(name, 0) for name in bottom_lines(text)}
        path.write_text(delay_lines(text, cell, delays, define=cell == "network_x"))
        probes += [(f"xdut.{parent}{name}", f"xdut.x{cell.replace('_', '')}.{name}_late") for name in delays]

    # Measure each line's delay at its 20th sampling edge
    deck = folder / "benches" / "alias.sp"
    text = deck.read_text()
    saves = " ".join(f"{line} {late}" for line, late in probes)
    measures = "\n".join(
        f".meas tran delay_{late.split('.')[-1]} trig v({line}) val={{vdd/2}} fall=20 targ v({late}) val={{vdd/2}} fall=20"
        for line, late in probes)
    text, count = re.subn(r"^(\.tran .*)$", rf".save {saves}\n\1\n{measures}", text, flags=re.M)
    if count != 1:
        raise ValueError("the alias deck has no single .tran card")
    deck.write_text(text)


def read_alias(folder):
    """Rejection and line delays (ps) that one alias run printed into its alias.log."""
    text = (folder / "alias.log").read_text()
    found = re.findall(r"^alias \w+: .*\brejection_db=(-?[\d.]+(?:e[-+]?\d+)?)", text, re.M)
    if not found or "ngspice: Error" in text:
        raise RuntimeError(f"the alias run in {folder} failed or printed no rejection; see {folder / 'alias.log'}")
    delays = {name: 1e12 * float(value) for name, value in re.findall(r"\bdelay_(bottom\w+)=([-+\d.e]+)", text)}
    return float(found[-1]), delays


def run_alias(folder, corner):
    result = subprocess.run(["signoff", "sim", "signoff/decimator.toml", "alias", "--corner", corner],
                            cwd=folder, capture_output=True, text=True)
    (folder / "alias.log").write_text(result.stdout + result.stderr)
    return read_alias(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "skew"))
    parser.add_argument("--report", action="store_true", help="read the logs of the last runs instead of running")
    args = parser.parse_args(argv)
    out = Path(args.out)

    names = bottom_lines((ROOT / "cells" / "network_x.spice").read_text())
    names += bottom_lines((ROOT / "cells" / "network_y.spice").read_text())
    skews = skew_pattern(names)
    print("skew on each sampling edge, ps: " + ", ".join(f"{name} {value:+d}" for name, value in skews.items()))

    if args.report:
        (equal, equal_delays), (skewed, skewed_delays) = read_alias(out / "equal"), read_alias(out / "skewed")
    else:
        # Build both copies
        prepare(out / "equal", {})
        prepare(out / "skewed", skews)

        # Run both at once
        print(f"running alias at {args.corner} in {out / 'equal'} and {out / 'skewed'}", flush=True)
        with ThreadPoolExecutor(2) as pool:
            (equal, equal_delays), (skewed, skewed_delays) = pool.map(
                lambda name: run_alias(out / name, args.corner), ["equal", "skewed"])

    # Report the skew as simulated
    missing = [name for name in skews if f"{name}_late" not in equal_delays or f"{name}_late" not in skewed_delays]
    if missing:
        raise RuntimeError(f"no delay measured on {', '.join(missing)}")
    realised = {name: skewed_delays[f"{name}_late"] - equal_delays[f"{name}_late"] for name in skews}
    print("skew as simulated, ps: " + ", ".join(f"{name} {value:+.1f}" for name, value in realised.items()))
    print(f"skew.equal_rejection_db = {equal:.2f}")
    print(f"skew.skewed_rejection_db = {skewed:.2f}")
    print(f"skew.loss_db = {equal - skewed:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
