"""Capacitor solver for the IIR decimator block"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rawtide import prototype

# cap_cmim, typical corner (fF per um^2 and fF per um of edge)
AREA_FF = 1.5
EDGE_FF = 0.04
UNIT_SIDE_UM = 4.0
MIN_SIDE_UM = 1.14
GRID_UM = 0.005
RATIO_TOLERANCE = 5e-4

INTEGRATOR_FF = 1500.0
TAPS = range(1, 7)
COPIES = {1: 1, 2: 2, 3: 2, 4: 2, 5: 3, 6: 3}
Y_COPIES = 2

# arrays that are drawn as separate units (layout/integrator_d.py)
DRAWN = {"d"}
GENERATED = Path(__file__).resolve().parent.parent / "cells" / "capacitors.spice"


def plate_ff(width_um, length_um):
    return AREA_FF * width_um * length_um + EDGE_FF * 2 * (width_um + length_um)


UNIT_FF = plate_ff(UNIT_SIDE_UM, UNIT_SIDE_UM)


@dataclass
class Capacitor:
    """Whole 4 x 4 um units plus at most one fractional cell."""

    name: str
    target_ff: float
    units: int = 0
    fraction: tuple = None
    realized_ff: float = 0.0

    @property
    def error(self):
        return self.realized_ff / self.target_ff - 1

    def equivalent_units(self):
        """One rectangle with the area and edge of `units` unit cells, so one device carries their mismatch."""
        if self.units == 0:
            return None
        side = UNIT_SIDE_UM
        root = math.sqrt(self.units * (self.units - 1))
        return side * (self.units - root), side * (self.units + root)


def fractional_cell(target_ff):
    """The rectangle on the layout grid, aspect at most 2, nearest to target_ff."""
    best = None
    width = MIN_SIDE_UM
    while plate_ff(width, width) <= target_ff * 1.001 or width <= MIN_SIDE_UM:
        # solve the length for this width, then try the two grid points around it
        length = (target_ff - EDGE_FF * 2 * width) / (AREA_FF * width + EDGE_FF * 2)
        for snapped in (math.floor(length / GRID_UM) * GRID_UM, math.ceil(length / GRID_UM) * GRID_UM):
            if snapped < width or snapped > 2 * width:
                continue
            error = abs(plate_ff(width, snapped) / target_ff - 1)
            if best is None or error < best[0]:
                best = (error, round(width, 3), round(snapped, 3))
        width += GRID_UM
    if best is None:
        raise ValueError(f"no fractional cell of {target_ff:.3f} fF fits the grid")
    return best[1], best[2]


def realize(name, target_ff):
    capacitor = Capacitor(name, target_ff)
    units = int(target_ff // UNIT_FF)
    rest = target_ff - units * UNIT_FF

    # borrow a unit where the remainder is under the smallest cell
    if units > 0 and 0 < rest < plate_ff(MIN_SIDE_UM, MIN_SIDE_UM):
        units -= 1
        rest += UNIT_FF
    capacitor.units = units
    capacitor.realized_ff = units * UNIT_FF
    if rest > 1e-3 * UNIT_FF:
        capacitor.fraction = fractional_cell(rest)
        capacitor.realized_ff += plate_ff(*capacitor.fraction)
    return capacitor


@dataclass
class Design:
    """Capacitances per side in fF. Y maps a tap delay m to its capacitor; X maps 1..6."""

    D: float
    B: float
    FB: float
    A: float
    C: float
    Y: dict
    X: dict
    parts: dict = field(default_factory=dict)

    def transfer_function(self):
        """H(z) = V2 / x from the charge equations, as numerator and denominator in powers of z^-1.

        OA1 in phase A:  D (1 - w) V1 = -C w V2 + sum_j X_j z^-j x
        OA2 in phase B:  ((B + FB) - B w) V2 = A V1 + sum_m Y_m z^-m x
        with w = z^-3; branch C is cross-wired, every other branch straight.
        """
        w = np.zeros(4)
        w[3] = 1.0
        one_minus_w = np.array([1.0, 0, 0, -1.0])
        x_taps = np.zeros(7)
        for tap, value in self.X.items():
            x_taps[tap] += value
        y_taps = np.zeros(7)
        for tap, value in self.Y.items():
            y_taps[tap] += value
        numerator = _add(self.A * x_taps, self.D * np.convolve(one_minus_w, y_taps))
        loop = np.convolve(one_minus_w, np.array([self.B + self.FB, 0, 0, -self.B]))
        denominator = _add(self.D * loop, self.A * self.C * w)
        scale = denominator[0]
        return _trim(numerator / scale), _trim(denominator / scale)

    def first_integrator(self):
        """V1 / x = (((B + FB) - B w) H - Y) / A."""
        numerator, denominator = self.transfer_function()
        y_taps = np.zeros(7)
        for tap, value in self.Y.items():
            y_taps[tap] += value
        lead = np.convolve(np.array([self.B + self.FB, 0, 0, -self.B]), numerator)
        return _add(lead, -np.convolve(denominator, y_taps)) / self.A, denominator

    def total_ff(self):
        taps = sum(COPIES[tap] * value for tap, value in self.X.items())
        return self.D + self.B + self.FB + self.A + self.C + Y_COPIES * sum(self.Y.values()) + taps


def _add(first, second):
    size = max(len(first), len(second))
    return np.pad(first, (0, size - len(first))) + np.pad(second, (0, size - len(second)))


def _trim(polynomial):
    polynomial = np.array(polynomial, dtype=float)
    while len(polynomial) > 1 and abs(polynomial[-1]) < 1e-15:
        polynomial = polynomial[:-1]
    return polynomial


def peak_gain(numerator, denominator, points=4096):
    frequency = np.linspace(0, 0.5, points)
    return np.max(np.abs(prototype.response(frequency, 1.0, numerator, denominator)))


def solve(integrator_ff=INTEGRATOR_FF):
    """Size every capacitor so that the block matches the prototype and both integrators swing alike."""
    target = prototype.decimating_numerator()
    loop = prototype.decimating_denominator()
    damping = 1 / loop[2] - 1
    coupling = 2 + damping + loop[1] * (1 + damping)
    B = D = integrator_ff
    FB = damping * B
    gain = 1 + damping

    # newest tap on Y, the rest on X
    Y = {0: target[0] * (B + FB)}
    X_over_A = {}
    for tap in TAPS:
        share = D * B * gain * target[tap]
        if tap - 3 >= 0 and tap - 3 in Y:
            share += D * Y[tap - 3]
        if tap in Y:
            share -= D * Y[tap]
        X_over_A[tap] = share

    # A sets the swing of OA1 equal to that of OA2
    trial = 1000.0
    design = Design(D, B, FB, trial, coupling * B * D / trial, Y, {tap: X_over_A[tap] / trial for tap in TAPS})
    swing_ratio = peak_gain(*design.first_integrator()) / peak_gain(*design.transfer_function())
    A = trial * swing_ratio
    ideal = Design(D, B, FB, A, coupling * B * D / A, Y, {tap: X_over_A[tap] / A for tap in TAPS})

    # whole units plus one fractional cell for each
    names = {"d": ideal.D, "b": ideal.B, "fb": ideal.FB, "a": ideal.A, "c": ideal.C}
    names.update({f"y{tap}": value for tap, value in ideal.Y.items()})
    names.update({f"x{tap}": value for tap, value in ideal.X.items()})
    parts = {name: realize(name, value) for name, value in names.items()}
    built = Design(parts["d"].realized_ff, parts["b"].realized_ff, parts["fb"].realized_ff, parts["a"].realized_ff,
                   parts["c"].realized_ff, {tap: parts[f"y{tap}"].realized_ff for tap in ideal.Y},
                   {tap: parts[f"x{tap}"].realized_ff for tap in TAPS}, parts)
    return ideal, built


def check(design, tolerance=1e-3):
    """Poles and zeros of the realised H(z) against the prototype's. Returns a list of faults, empty when it matches."""
    faults = []
    numerator, denominator = design.transfer_function()
    expected_poles = prototype.poles()
    poles = np.roots(denominator)
    zeros = np.roots(numerator)

    # poles of D(z^3) are the prototype's and their rotations by a third of a turn
    for pole in expected_poles:
        if np.min(np.abs(poles - pole)) > tolerance:
            faults.append(f"no pole near {pole:.6f}")
    for rotated in np.concatenate([expected_poles * np.exp(2j * np.pi * turn / 3) for turn in (1, 2)]):
        pole_distance = np.min(np.abs(poles - rotated))
        zero_distance = np.min(np.abs(zeros - rotated))
        if pole_distance > tolerance or zero_distance > 10 * tolerance:
            faults.append(f"extra pole {rotated:.6f} not cancelled (pole {pole_distance:.2e}, zero {zero_distance:.2e})")
    at_minus_one = np.sort(np.abs(zeros + 1))[:2]
    if np.any(at_minus_one > 0.05):
        faults.append(f"double zero at -1 missing: distances {at_minus_one}")
    dc_error = 20 * np.log10(np.sum(numerator) / np.sum(denominator)) - prototype.dc_gain_db()
    if abs(dc_error) > 0.01:
        faults.append(f"DC gain {dc_error:+.4f} dB from the prototype's")
    return faults


def rejection_db(design, master_rate=prototype.MASTER_RATE[0], band=prototype.ALIAS_BAND):
    numerator, denominator = design.transfer_function()
    frequency = np.linspace(band[0], band[1], 681) * master_rate / prototype.MASTER_RATE[0]
    gain = np.abs(prototype.response(frequency, master_rate, numerator, denominator))
    dc = np.abs(prototype.response(0.0, master_rate, numerator, denominator))
    return -20 * np.log10(np.max(gain) / dc)


def spice_text(built):
    lines = ["* Capacitor arrays", "* Generated by rawtide/solver.py from the prototype; run `make capacitors` to remake it.", ""]
    for name, part in built.parts.items():
        lines.append(f".subckt cap_{name} plus minus")
        if part.units and name in DRAWN:
            lines.append(f"* {part.units} units of 4 x 4 um, as drawn")
            lines.append(f"Xunits plus minus cap_cmim w={UNIT_SIDE_UM:g}u l={UNIT_SIDE_UM:g}u m={part.units}")
        elif part.units:
            width, length = part.equivalent_units()
            lines.append(f"* {part.units} units of 4 x 4 um as one rectangle of equal area and edge")
            lines.append(f"Xunits plus minus cap_cmim w={width:.6f}u l={length:.6f}u")
        if part.fraction:
            lines.append(f"Xfraction plus minus cap_cmim w={part.fraction[0]:.3f}u l={part.fraction[1]:.3f}u")
        lines.append(f".ends cap_{name}")
        lines.append("")
    return "\n".join(lines)


def report(ideal, built):
    rows = [f"{'capacitor':<10}{'target fF':>12}{'units':>7}{'fraction um':>16}{'built fF':>12}{'error %':>10}"]
    for name, part in built.parts.items():
        fraction = f"{part.fraction[0]:.3f}x{part.fraction[1]:.3f}" if part.fraction else "-"
        rows.append(f"{name:<10}{part.target_ff:>12.3f}{part.units:>7}{fraction:>16}{part.realized_ff:>12.3f}{100 * part.error:>10.4f}")
    x_values = list(built.X.values())
    rows.append(f"X/D from {min(x_values) / built.D:.4f} to {max(x_values) / built.D:.4f}, spread of OA1's set {built.D / min(x_values):.0f}")
    rows.append(f"total per side {built.total_ff() / 1000:.3f} pF, both sides {2 * built.total_ff() / 1000:.3f} pF")
    rows.append(f"alias rejection, monitoring range: ideal {rejection_db(ideal):.2f} dB, built {rejection_db(built):.2f} dB")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the decimator's capacitors")
    parser.add_argument("--write", action="store_true", help="rewrite cells/capacitors.spice")
    args = parser.parse_args(argv)

    print("solving the charge equations against the prototype")
    ideal, built = solve()
    print(report(ideal, built))
    faults = check(built)
    for fault in faults:
        print(f"fault: {fault}")
    worst = max(abs(part.error) for part in built.parts.values())
    if worst > RATIO_TOLERANCE:
        print(f"fault: a capacitor is {100 * worst:.3f} % from its target")
        faults.append("ratio")
    if args.write:
        GENERATED.write_text(spice_text(built))
        print(f"wrote {GENERATED}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
