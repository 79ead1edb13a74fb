"""Tap bench deck for a command bench"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tap.sp"
CIRCUIT = ROOT / "benches" / "tap_circuit.spice"
RECORD = "tap.txt"


def control_block(text):
    """The .control to .endc lines of the tap bench, which save and write what rawtide.post reads."""
    found = re.search(r"^\.control\n.*?^\.endc$", text, re.M | re.S)
    if not found:
        raise ValueError(f"{BENCH} holds no control block")
    if f"wrdata {RECORD} " not in found.group(0):
        raise ValueError(f"the control block of {BENCH} does not write {RECORD}")
    return found.group(0)


def deck_text(header, netlist):
    """The tap bench around signoff's header and netlist. The header must set vdd, fast and tone, since this
    deck holds none of the defaults of benches/tap.sp."""
    return "\n".join([
        "Tap charge gain",
        "",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{CIRCUIT}"',
        "",
        control_block(BENCH.read_text()),
        ".end",
        "",
    ])


def write_deck(folder, header, netlist):
    """Write tap.sp into folder. Run ngspice there, so that the record lands beside it for rawtide.post."""
    path = Path(folder) / "tap.sp"
    path.write_text(deck_text(header, netlist))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the tap bench deck around a header and a netlist")
    parser.add_argument("folder")
    parser.add_argument("header")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    for name in (args.header, args.netlist):
        if not Path(name).is_file():
            raise FileNotFoundError(f"{name} does not exist")
    print(f"wrote {write_deck(args.folder, args.header, args.netlist)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
