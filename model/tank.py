"""Lumped spiral coil of the tank, and its tank Q at a frequency.

The coil is the series Ls, Rs branch with Cs across it and Cp, Rp from each
port to ground. The tank Q is R / (omega L) at resonance, with R and L the
parallel equivalents of the coil (Yue and Wong, On-Chip Spiral Inductors
with Patterned Ground Shields for Si-Based RF IC's, section II-A, eq. (9)).
"""

import argparse
import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Coil:
    name: str
    inductance: float
    series_resistance: float
    series_capacitance: float
    port_capacitance: float
    port_resistance: float | None


UNSHIELDED = Coil("unshielded", 8.2e-9, 13.4, 26e-15, 102.7e-15, 1.7e3)
SHIELDED = Coil("patterned ground shield", 8.2e-9, 13.4, 18e-15, 123e-15, None)


def coil(pgs):
    if pgs not in (0, 1):
        raise ValueError(f"pgs is 0 or 1, not {pgs!r}")
    return SHIELDED if pgs else UNSHIELDED


def _omega(frequency):
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, not {frequency!r}")
    return 2 * math.pi * frequency


def inductor_q(part, frequency):
    return _omega(frequency) * part.inductance / part.series_resistance


def effective_inductance(part, frequency):
    return part.inductance * (1 + 1 / inductor_q(part, frequency) ** 2)


def parallel_resistance(part, frequency):
    """Differential parallel resistance across the coil's ports."""
    series = part.series_resistance * (1 + inductor_q(part, frequency) ** 2)
    if part.port_resistance is None:
        return series
    substrate = 2 * part.port_resistance
    return series * substrate / (series + substrate)


def self_capacitance(part):
    """Differential capacitance of the coil: Cs plus the two port capacitances in series."""
    return part.series_capacitance + part.port_capacitance / 2


def tank_q(part, frequency):
    return parallel_resistance(part, frequency) / (_omega(frequency) * effective_inductance(part, frequency))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tank figures of the two coils")
    parser.add_argument("--frequency", type=float, default=2.44e9)
    args = parser.parse_args(argv)
    print(f"{'coil':24} {'tank Q':>7} {'R par (ohm)':>12} {'L eff (nH)':>11} {'C self (fF)':>12}")
    for part in (UNSHIELDED, SHIELDED):
        print(f"{part.name:24} {tank_q(part, args.frequency):7.2f} {parallel_resistance(part, args.frequency):12.0f} "
              f"{effective_inductance(part, args.frequency) * 1e9:11.3f} {self_capacitance(part) * 1e15:12.1f}")


if __name__ == "__main__":
    main()
