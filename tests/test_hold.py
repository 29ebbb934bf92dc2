import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from hold import conditions, deck  # noqa: E402

HEADER = """* typ band=3 pgs=1 temp=27 vdd=1.2 vtune=0.6
.option seed=1 method=gear reltol=1e-3
.temp 27
.param vdd=1.2
.param band=3
"""


def test_conditions_replace_temperature_and_supply_only():
    text = conditions(HEADER, 85, 1.08)
    assert ".temp 85\n" in text and ".param vdd=1.08\n" in text
    assert ".temp 27" not in text and ".param vdd=1.2" not in text
    assert ".param band=3" in text and ".option seed=1" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER.replace(".param vdd=1.2\n", ""),
                                    HEADER + ".temp 40\n"])
def test_conditions_refuse_a_header_without_exactly_one_of_each(header):
    with pytest.raises(ValueError):
        conditions(header, 85, 1.08)


def test_held_deck_drives_the_stored_code_and_no_clock(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = deck("h.spice", "n.spice", "m.spice", 3, 0.6, held_code=0b10110)
    drives = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vset", "vband", "vclk"))}
    assert [drives[f"vset{bit}"].endswith(f"{{vdd * {value}}}") for bit, value in enumerate([0, 1, 1, 0, 1])] == [True] * 5
    assert [drives[f"vband{bit}"].endswith(f"{{vdd * {value}}}") for bit, value in enumerate([1, 1, 0, 0, 0])] == [True] * 5
    assert drives["vclk"] == "vclk clk_drive 0 0"
    assert "tran 10p 300n" in text


def test_trim_deck_clocks_the_sequencer_with_tail_sel_low(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = deck("h.spice", "n.spice", "m.spice", 3, 0.6)
    assert "vsel sel_drive 0 0" in text and "pulse(0 {vdd}" in text
    assert "tran 10p 800n" in text


def test_longer_held_deck_reads_its_own_last_window(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = deck("h.spice", "n.spice", "m.spice", 15, 0.6, held_code=11, held_ns=2000)
    assert "tran 10p 2000n" in text
    assert "meas tran peak max diff from=1980n to=2000n" in text
    assert "meas tran early_peak max diff from=1960n to=1980n" in text
