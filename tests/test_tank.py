import math

import pytest

from model import tank


def test_unshielded_coil_matches_the_plan():
    part = tank.coil(0)
    assert tank.tank_q(part, 2.44e9) == pytest.approx(6.95, abs=0.01)
    assert tank.parallel_resistance(part, 2.44e9) == pytest.approx(883, abs=1)
    assert tank.self_capacitance(part) == pytest.approx(77.35e-15, rel=1e-3)


def test_shielded_coil_matches_the_plan():
    part = tank.coil(1)
    assert tank.tank_q(part, 2.44e9) == pytest.approx(9.38, abs=0.01)
    assert tank.parallel_resistance(part, 2.44e9) == pytest.approx(1193, abs=1)
    assert tank.self_capacitance(part) == pytest.approx(79.5e-15, rel=1e-3)


def test_shield_raises_q_and_q_falls_with_substrate_loss():
    assert tank.tank_q(tank.coil(1), 2.44e9) > tank.tank_q(tank.coil(0), 2.44e9)
    lossless = tank.Coil("no substrate", 8.2e-9, 13.4, 26e-15, 102.7e-15, None)
    assert tank.parallel_resistance(lossless, 2.44e9) > tank.parallel_resistance(tank.coil(0), 2.44e9)


def test_inductor_q_known_answer():
    part = tank.coil(1)
    assert tank.inductor_q(part, 1e9) == pytest.approx(2 * math.pi * 1e9 * 8.2e-9 / 13.4, rel=1e-12)


@pytest.mark.parametrize("pgs", [2, -1, "1", None])
def test_unknown_coil_fails(pgs):
    with pytest.raises(ValueError):
        tank.coil(pgs)


@pytest.mark.parametrize("frequency", [0, -2.44e9, float("nan")])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        tank.tank_q(tank.coil(0), frequency)
