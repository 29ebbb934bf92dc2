"""bench/band_bank_codes.spice on a bank of ideal switched capacitors with known bit weights."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "band_bank_codes.spice"
BANK = ROOT / "tests" / "cases" / "band_bank_codes" / "weighted_bank.spice"


def run(tmp_path, weights, bank=BANK):
    title, *body = DECK.read_text().splitlines()
    header = [title, ".param vdd=1.2", " ".join([".param"] + [f"w{k}={w}" for k, w in enumerate(weights)])]
    if bank is not None:
        header.append(f".include {bank}")
    deck = tmp_path / "codes.spice"
    deck.write_text("\n".join(header + body) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M))


def expected(weights):
    capacitance = [50 + sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(32)]
    steps = [b - a for a, b in zip(capacitance, capacitance[1:])]
    mean = (capacitance[31] - capacitance[0]) / 31
    return capacitance, max(steps) / mean, min(steps) / mean


@pytest.mark.parametrize("weights", [
    (5, 10, 20, 40, 80),   # binary
    (5, 10, 20, 48, 80),   # bit 3 heavy, the largest step from 7 to 8
    (5, 14, 20, 40, 64),   # bit 1 heavy and bit 4 light, the largest step from 1 to 2 and the smallest from 15 to 16
    (8, 10, 20, 40, 80),   # bit 0 heavy, the smallest step from 1 to 2
])
def test_known_weights(tmp_path, weights):
    figures = run(tmp_path, weights)
    capacitance, ratio_max, ratio_min = expected(weights)
    assert figures["c_code0_ff"] == pytest.approx(capacitance[0], rel=1e-3)
    assert figures["c_code31_ff"] == pytest.approx(capacitance[31], rel=1e-3)
    assert figures["c_code13_ff"] == pytest.approx(capacitance[13], rel=1e-3)
    assert figures["step_ratio_max"] == pytest.approx(ratio_max, rel=1e-3)
    assert figures["step_ratio_min"] == pytest.approx(ratio_min, rel=1e-3)


def test_missing_bank_gives_no_figures(tmp_path):
    figures = run(tmp_path, (5, 10, 20, 40, 80), bank=None)
    assert "step_ratio_max" not in figures and "c_code0_ff" not in figures
