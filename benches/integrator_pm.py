# Phase margin of the drawn integrator

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# The extracted integrator has no pin between the OTA and its network, so the loop is opened inside the
# netlist at the output cascodes' drains, where benches/stability.sp opens it at the OTA's pins.
CASCODE_GATES = {"gcp", "gcn", "pcas"}
OUTPUTS = {"outp": "brk_p", "outn": "brk_n"}
BIAS = {0.0: "0.625u", 1.0: "20u"}

# Summing-node and load capacitors of each phase network. In the integrating phase the dumping X taps and
# branch C load each summing node and the tracking branch A loads each output, and none of them is in the
# drawn block. The hold phase gets none, because the extraction already holds the wiring on both nodes.
NETWORKS = {"integrate": ("0.56p", "0.69p"), "hold": (None, None)}

DECK = """OA1 loop gain inside the drawn integrator
.include {header}
.include {netlist}

.param vcmx={{0.25*vdd}} vcmo_v={{0.35*vdd}}

* supplies and references
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcmx vcmx 0 {{vcmx}}
Vcmo vcmo 0 {{vcmo_v}}
Vcmfb1 c1 0 0
Vcmfb2 c2 0 {{vdd}}
Vreset rst 0 0
Vibset ibset 0 {bias}

* injection controls
Vdmv dmv 0 dc 0 ac 0
Vdmi dmi 0 dc 0 ac 0

{loopcases}
{instances}

.control
set noaskquit
alter @vdmv[acmag] = 1
ac dec 40 10 10g
set pv = $curplot
alter @vdmv[acmag] = 0
alter @vdmi[acmag] = 1
ac dec 40 10 10g
set pi = $curplot
foreach c {cases}
  setplot $pi
  let tv = -({{$pv}}.v(x{{$c}}.ap)-{{$pv}}.v(x{{$c}}.an))/({{$pv}}.v(x{{$c}}.bp)-{{$pv}}.v(x{{$c}}.bn))
  let ia = {{$pi}}.i(v.x{{$c}}.vmp)-{{$pi}}.i(v.x{{$c}}.vmn)
  let ti = ia/(1-ia)
  let tdm = (tv*ti-1)/(tv+ti+2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  let ugf = -1
  meas ac ugf when tdm_db=0 fall=last
  if ugf > 0
    meas ac phase find tdm_ph at=ugf
    let margin = 180+phase
    let crossover = ugf/1e6
    echo "case $c crossover_mhz $&crossover margin_deg $&margin"
  else
    echo "case $c no crossover"
  end
end
.endc
.end
"""

LOOPCASE = """* integrator with its OTA outputs split from the output nets at the cascode drains
.subckt loopcase_{name} vdd vss vcmx vcmo c1 c2 rst ibset dmv dmi
Bib ib vss i=v(ibset)
Xint sump sumn bp bn ib vcmo vcmx c1 c2 rst vdd vss ap an integrator_d

* series voltage and shunt current injection on both outputs
Bvp bp mp v=0.5*v(dmv)
Vmp mp ap 0
Bvn bn mn v=-0.5*v(dmv)
Vmn mn an 0
Bip vss bp i=0.5*v(dmi)
Bin vss bn i=-0.5*v(dmi)

* summing nodes have no DC path in the real circuit
Rdp bp dp 100meg
Vdp sump dp {{vcmx-vcmo_v}}
Rdn bn dn 100meg
Vdn sumn dn {{vcmx-vcmo_v}}

{capacitors}* set the charge-defined CMFB node at DC only, through a huge inductor
Bsv sv vss v=v({nbias})+10*(0.5*(v(ap)+v(an))-v(vcmo))
Lsv sv {vcmfb} 1e9
.ends loopcase_{name}
"""

CAPACITORS = """* summing-node and load capacitors of the phase network
Csump sump vcmx {csum}
Csumn sumn vcmx {csum}
Clp bp vcmx {cload}
Cln bn vcmx {cload}

"""


def split_outputs(text):
    """Move the output cascodes' drains onto two new ports, brk_p and brk_n, in every subcircuit on the way up."""
    lines = text.replace("\n+", " ").split("\n")
    split = set()
    for _ in range(4):
        inside, before = None, len(split)
        for number, line in enumerate(lines):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1].lower()
            elif words[0].lower() == ".ends":
                inside = None
            elif inside and words[0][0] in "xX":
                plain = [word for word in words if "=" not in word]
                callee = plain[-1].lower()
                if callee in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    drain, gate, source = (word.lower() for word in plain[1:4])
                    if re.sub(r"^xota[._]", "", gate) in CASCODE_GATES:
                        for place, node in ((1, drain), (3, source)):
                            if node in OUTPUTS:
                                words[place] = OUTPUTS[node]
                                split.add(inside)
                elif callee in split and "brk_p" not in words:
                    words.insert(len(plain) - 1, "brk_p brk_n")
                    split.add(inside)
                lines[number] = " ".join(words)
        if len(split) == before:
            break
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in split:
            nodes = [word for word in words[2:] if "=" not in word]
            lines[number] = " ".join(words[:2] + nodes + ["brk_p", "brk_n"] + [word for word in words[2:] if "=" in word])
    if "integrator_d" not in split:
        sys.exit("no output cascode found in integrator_d")
    return "\n".join(lines)


def bias_current(fast):
    """OA1's bias current for the range that SIGNOFF_FAST names, given as 0, 1, 0.0 or 1.0."""
    try:
        level = float(fast)
    except ValueError:
        raise ValueError(f"fast = {fast!r} is not a number") from None
    if level not in BIAS:
        raise ValueError(f"fast = {fast!r} names no range")
    return BIAS[level]


def read_margins(output):
    """Crossover in MHz and phase margin in degrees of each phase network, from the ngspice log."""
    found = {case: (float(mhz), float(deg)) for case, mhz, deg in
             re.findall(r"^case (\w+) crossover_mhz (\S+) margin_deg (\S+)", output, re.M)}
    if re.search(r"(?m)^(Error|.*Timestep too small)", output) or set(found) != set(NETWORKS):
        raise ValueError("ngspice failed or found no crossover")
    if not all(math.isfinite(value) for pair in found.values() for value in pair):
        raise ValueError("a crossover or margin is not a number")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fast = os.environ["SIGNOFF_FAST"]
    bias = bias_current(fast)
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    extracted = re.search(r"(?m)^\S+ .*\bxota_vcmfb\b", text) is not None
    separator = "_" if extracted else "."

    # open the loop in a copy of the netlist
    print(f"opening OA1's loop at its cascode drains ({'extracted' if extracted else 'schematic'} netlist)")
    netlist = folder / "split.spice"
    netlist.write_text(split_outputs(text))

    # write one loop and one instance for each phase network
    loopcases, instances = [], []
    for name, (csum, cload) in NETWORKS.items():
        capacitors = CAPACITORS.format(csum=csum, cload=cload) if csum else ""
        loopcases.append(LOOPCASE.format(name=name, capacitors=capacitors, nbias=f"xint.xota{separator}nbias",
                                         vcmfb=f"xint.xota{separator}vcmfb"))
        instances.append(f"X{name} vdd vss vcmx vcmo c1 c2 rst ibset dmv dmi loopcase_{name}")
    deck = folder / "pm.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, bias=bias,
                                loopcases="\n".join(loopcases), instances="\n".join(instances),
                                cases=" ".join(NETWORKS)))

    # run the two injections
    print(f"running the ac analyses at corner {os.environ.get('SIGNOFF_CORNER')}, fast = {fast}")
    log = folder / "pm.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    try:
        if done.returncode:
            raise ValueError(f"ngspice exited with {done.returncode}")
        found = read_margins(log.read_text(errors="replace"))
    except ValueError as error:
        sys.exit(f"{error}; see {log}")

    # print both phases and the lower margin
    for case, (mhz, deg) in found.items():
        print(f"crossover_{case}_mhz = {mhz:.4g}")
        print(f"pm_{case}_deg = {deg:.4g}")
    print(f"pm_deg = {min(deg for _, deg in found.values()):.4g}")


if __name__ == "__main__":
    main()
