"""Simulation time of every bench in a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def bench_seconds(folder):
    """ngspice analysis seconds of every run under a sign-off folder, summed by bench.

    ngspice reports elapsed time, not CPU time, so the sum is the bench's CPU time only while no more runs
    than cores share the machine, as in a sign-off run with one job a core."""
    totals = defaultdict(float)
    runs = defaultdict(int)
    unread = []
    for log in sorted(Path(folder).rglob("run.log")):
        text = log.read_text(errors="replace")
        found = ANALYSIS_TIME.findall(text)
        if not found:
            unread.append(log)
            continue
        parts = log.relative_to(folder).parts
        bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
        totals[bench] += sum(float(value) for value in found)
        runs[bench] += 1
    return totals, runs, unread


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the analysis minutes of every bench of a sign-off run")
    parser.add_argument("folder", help="the run's folder, such as build/signoff/decimator")
    args = parser.parse_args(argv)
    totals, runs, unread = bench_seconds(args.folder)
    for log in unread:
        print(f"cpu: no analysis time in {log}, so its run is not counted here")
    if not totals:
        print(f"no ngspice run log with an analysis time under {args.folder}")
        return 1
    for bench in sorted(totals):
        print(f"cpu: {bench:12s} {runs[bench]:3d} runs {totals[bench] / 60:8.1f} minutes of analysis")
    print(f"cpu: all benches {sum(totals.values()) / 60:.1f} minutes of ngspice analysis, one run a core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
