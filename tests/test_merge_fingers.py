"""layout/merge_fingers.py on small netlists in tests/cases/merge_fingers."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"


def join(tmp_path, schematic):
    out = tmp_path / "joined.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "extracted.spice"), str(CASES / schematic), str(out)],
                          capture_output=True, text=True)
    return done, out


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv"):
            found.append((words[1:5], dict(word.split("=") for word in words[6:])))
    return found


def single_joined(tmp_path, schematic):
    """The parameters of the one device on gate G after joining."""
    done, out = join(tmp_path, schematic)
    assert done.returncode == 0, done.stderr
    joined = [params for nets, params in devices(out) if nets[1] in ("G", "g")]
    assert len(joined) == 1
    return joined[0]


def test_four_fingers_become_one_device(tmp_path):
    params = single_joined(tmp_path, "schematic.spice")
    assert params["ng"] == "4" and params["rfmode"] == "1"
    assert float(params["w"]) == pytest.approx(20e-6)
    # drain A: 1 + 4 + 5 + 9 pF of the fingers' own A sides, source B: 2 + 3 + 6 + 7 pF
    assert float(params["ad"]) == pytest.approx(19e-12)
    assert float(params["as"]) == pytest.approx(18e-12)
    assert float(params["pd"]) == pytest.approx(38e-6)
    assert float(params["ps"]) == pytest.approx(36e-6)


def test_other_lines_are_kept(tmp_path):
    done, out = join(tmp_path, "schematic.spice")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "Cw0 A B 1.5e-15" in text
    assert "X5 A VDD cap_cmim l=10u w=10u" in text


def test_shorted_dummy_is_left_out(tmp_path):
    done, out = join(tmp_path, "schematic.spice")
    assert done.returncode == 0, done.stderr
    assert [nets for nets, _ in devices(out)].count(["VSS"] * 4) == 0
    assert "1 shorted dummies left out" in done.stdout


def test_two_devices_of_two_fingers(tmp_path):
    done, out = join(tmp_path, "schematic_two.spice")
    assert done.returncode == 0, done.stderr
    joined = [params for nets, params in devices(out) if nets[1] in ("G", "g")]
    assert [params["ng"] for params in joined] == ["2", "2"]
    assert sum(float(params["ad"]) for params in joined) == pytest.approx(19e-12)


def test_four_copies_become_one_device_with_m(tmp_path):
    params = single_joined(tmp_path, "schematic_copies.spice")
    assert params["m"] == "4" and params["ng"] == "1"
    assert float(params["w"]) == pytest.approx(5e-6)
    # one copy's share of the four fingers' junctions
    assert float(params["ad"]) == pytest.approx(19e-12 / 4)
    assert float(params["ps"]) == pytest.approx(36e-6 / 4)


def test_a_finger_count_that_does_not_add_up_fails(tmp_path):
    done, out = join(tmp_path, "schematic_short.spice")
    assert done.returncode != 0
    assert "the schematic has 6 fingers, the extraction 4" in done.stderr
    assert not out.exists()
