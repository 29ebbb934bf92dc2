import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from dac_loop import break_loop, phase_margin  # noqa: E402


def two_pole(gain, first_pole, second_pole, frequency):
    return [gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequency]


def sweep(start=1e3, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def expected_margin(gain, first_pole, second_pole):
    # unity gain of the two-pole loop, solved on a fine grid
    frequency = sweep(per_decade=20000)
    loop = two_pole(gain, first_pole, second_pole, frequency)
    index = next(i for i, value in enumerate(loop) if abs(value) <= 1)
    unity = frequency[index]
    return 180 - math.degrees(math.atan(unity / first_pole)) - math.degrees(math.atan(unity / second_pole)), unity


@pytest.mark.parametrize("second_pole", [2e7, 5e7, 2e8])
def test_two_pole_margin(second_pole):
    frequency = sweep()
    margin, unity = phase_margin(frequency, two_pole(1000, 1e4, second_pole, frequency))
    expected, expected_unity = expected_margin(1000, 1e4, second_pole)
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_two_pole_known_values():
    # a second pole at the unity-gain frequency of the first leaves 51.8 degrees, one at half of it 38.7
    frequency = sweep()
    assert phase_margin(frequency, two_pole(1000, 1e4, 1e7, frequency))[0] == pytest.approx(51.8, abs=0.5)
    assert phase_margin(frequency, two_pole(1000, 1e4, 5e6, frequency))[0] == pytest.approx(38.7, abs=0.5)


def test_margin_beyond_180_is_negative():
    frequency = sweep()
    loop = [value * cmath.exp(-1j * 2 * math.pi * f * 20e-9) for f, value in
            zip(frequency, two_pole(1000, 1e4, 1e7, frequency))]
    assert phase_margin(frequency, loop)[0] < 0


def test_inverted_loop_fails():
    frequency = sweep()
    with pytest.raises(ValueError):
        phase_margin(frequency, [-value for value in two_pole(1000, 1e4, 1e7, frequency)])


def test_right_half_plane_pole_fails():
    frequency = sweep()
    loop = [1000 / ((1 - 1j * f / 1e5) * (1 + 1j * f / 1e8)) for f in frequency]
    with pytest.raises(ValueError):
        phase_margin(frequency, loop)


def test_bad_input_fails():
    frequency = sweep()
    loop = two_pole(1000, 1e4, 1e7, frequency)
    with pytest.raises(ValueError):
        phase_margin(frequency[:2], loop[:2])
    with pytest.raises(ValueError):
        phase_margin(frequency, loop[:-1])
    with pytest.raises(ValueError):
        phase_margin(frequency, [complex("nan")] + loop[1:])
    with pytest.raises(ValueError):
        phase_margin(frequency, two_pole(0.5, 1e4, 1e7, frequency))
    with pytest.raises(ValueError):
        phase_margin(frequency[:100], loop[:100])


NETLIST = """* test netlist
.subckt tail_dac TAIL IBN IREF VBN EN B0 B1 B2 B3 B4 VDD VSS
XM19 VSS DB SB VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XM22 XA SB OT VSS sg13_lv_nmos w=4u l=8u ng=1 m=1
XM23 VC SA OT VSS sg13_lv_nmos w=4u l=8u
+ ng=1 m=1
XM26 VC XA VDD VDD sg13_lv_pmos w=80u l=4u ng=16 m=1
XC2 VC CZ cap_cmim w=26u l=26u m=1
XR2 CZ DB VSS rppd w=0.5u l=22u m=1 b=0
.ends
"""


def test_break_moves_only_the_pair_gates():
    text, count = break_loop(NETLIST)
    assert count == 2
    lines = text.splitlines()
    assert "XM22 XA SB_break OT VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in lines
    assert "XM23 VC SA_break OT VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in lines
    assert "XM22_load XA_copy SB OT_copy VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in lines
    assert "XM23_load VC_copy SA OT_copy VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in lines
    assert "XM19 VSS DB SB VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1" in lines
    assert "XC2 VC CZ cap_cmim w=26u l=26u m=1" in lines
    assert "XR2 CZ DB VSS rppd w=0.5u l=22u m=1 b=0" in lines
    assert "cinject SB_break inject 1" in lines
    assert "chold SA_break 0 1" in lines
    assert "ecopy1 OT_copy 0 ot 0 1" in lines
    for line in ("lbreak1 SB SB_break 1e6", "lbreak2 SA SA_break 1e6", "ecopy3 XA_copy 0 xa 0 1"):
        assert lines.index(line) < lines.index(".ends")


def test_break_leaves_the_miller_path_whole():
    text, _ = break_loop(NETLIST)
    for net in ("VC", "DB", "CZ"):
        assert f"{net}_break" not in text


def test_break_fails_without_the_pair():
    with pytest.raises(ValueError):
        break_loop(NETLIST.replace("XM22 XA SB OT", "XM22 XA SX OT"))
    with pytest.raises(ValueError):
        break_loop(NETLIST.replace("XM23 VC SA OT", "XM23 VC SX OT"))
    with pytest.raises(ValueError):
        break_loop(NETLIST.replace("tail_dac", "other"))
    with pytest.raises(ValueError):
        break_loop(NETLIST.replace(".ends", ""))


def test_break_reads_extracted_lower_case_nets():
    text, count = break_loop(NETLIST.replace("XM22 XA SB OT", "XM22 xa sb ot").replace("VSS VSS", "vss vss"))
    assert count == 2
    assert "XM22 xa SB_break ot VSS sg13_lv_nmos w=4u l=8u ng=1 m=1" in text.splitlines()
