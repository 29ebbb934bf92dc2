import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

LAYERS = rules.read_layer_map(rules.default_layer_properties())


def tie(x, y=0, contacted=True):
    shapes = [("activ", (x, y, x + 1, y + 1)), ("psd", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
              ("metal1", (x, y, x + 1, y + 1))]
    if contacted:
        shapes.append(("cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


# a tie far from the shapes under test, so every layout holds Activ and Metal1
ANCHOR = tie(-200, -200)


def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for key, (x1, y1, x2, y2) in ANCHOR + shapes:
        index = layout.layer(*LAYERS[key])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# latch-up tie distance

def nplus(x1, x2, y=0):
    return [("activ", (x1, y, x2, y + 1))]


def test_nplus_19_9_um_from_tie_passes(tmp_path):
    code, figures = run(write_gds(tmp_path / "a.gds", tie(0) + nplus(10, 20.9)))
    assert code == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(19.9, abs=0.005)
    assert figures["lu_b_violations"] == 0


def test_nplus_20_1_um_from_tie_fails(tmp_path):
    code, figures = run(write_gds(tmp_path / "a.gds", tie(0) + nplus(10, 21.1)))
    assert code == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(20.1, abs=0.005)
    assert figures["lu_b_violations"] == 1


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = tie(0, contacted=False) + tie(45) + nplus(10, 20.9)
    code, figures = run(write_gds(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(35.0, abs=0.005)


def test_nplus_with_no_tie_is_a_violation(tmp_path):
    path = tmp_path / "a.gds"
    layout = db.Layout()
    cell = layout.create_cell("top")
    for key, box in nplus(0, 1) + [("metal1", (0, 0, 1, 1))]:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.DBox(*box))
    layout.write(str(path))
    code, figures = run(path)
    assert code == 1
    assert figures["lu_b_violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_area_is_reported_in_either_order(tmp_path, order):
    areas = [nplus(5, 23, y=3), nplus(10, 25, y=-3)][::order]
    code, figures = run(write_gds(tmp_path / "a.gds", tie(0) + areas[0] + areas[1]))
    assert code == 1
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_max_distance_um"] == pytest.approx((24.0 ** 2 + 3.0 ** 2) ** 0.5, abs=0.01)


def test_farthest_point_between_two_ties(tmp_path):
    # ties at 0 to 1 and 40 to 41 um, so the farthest point is midway, 19.5 um from both
    shapes = tie(0) + tie(40) + nplus(10, 30)
    code, figures = run(write_gds(tmp_path / "a.gds", shapes))
    assert code == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(19.5, abs=0.01)


def test_nplus_in_nwell_is_not_counted(tmp_path):
    shapes = tie(0) + nplus(30, 31) + [("nwell", (28, -2, 33, 3))]
    code, figures = run(write_gds(tmp_path / "a.gds", shapes))
    assert code == 0
    assert figures["lu_b_n_areas"] == 0




# wide-line space

def pair(key, wide, narrow, space, run, wide_first):
    # the wide line at x = 0, the narrow one beside it on the right or the left
    wide_box = (key, (0, 0, wide, run))
    if wide_first:
        narrow_box = (key, (wide + space, 0, wide + space + narrow, run))
    else:
        narrow_box = (key, (-space - narrow, 0, -space, run))
    return [wide_box, narrow_box] if wide_first else [narrow_box, wide_box]


CASES = [
    # layer, wide, narrow, run, passing space, failing space
    ("metal1", 0.35, 0.16, 2.0, 0.23, 0.21),
    ("metal2", 0.45, 0.2, 2.0, 0.25, 0.23),
    ("metal3", 0.45, 0.2, 2.0, 0.25, 0.23),
    ("metal5", 0.45, 0.2, 2.0, 0.25, 0.23),
    ("metal1", 10.5, 0.16, 10.5, 0.61, 0.59),
    ("metal2", 10.5, 0.2, 10.5, 0.61, 0.59),
    ("topmetal2", 5.5, 2.0, 55.0, 5.1, 4.9),
]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("key, wide, narrow, length, good, bad", CASES)
def test_wide_space_limits(tmp_path, key, wide, narrow, length, good, bad, wide_first):
    code, figures = run(write_gds(tmp_path / "a.gds", pair(key, wide, narrow, good, length, wide_first)))
    assert code == 0
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_min_um"] == pytest.approx(good, abs=1e-4)

    code, figures = run(write_gds(tmp_path / "b.gds", pair(key, wide, narrow, bad, length, wide_first)))
    assert code == 1
    assert figures["wide_space_violations"] >= 1
    assert figures["wide_space_min_um"] == pytest.approx(bad, abs=1e-4)


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_of_two_neighbours(tmp_path, wide_first):
    near, far = (0.21, 0.23) if wide_first else (0.23, 0.21)
    shapes = [("metal1", (0, 0, 0.35, 2)), ("metal1", (0.35 + near, 0, 0.51 + near, 2)),
              ("metal1", (-far - 0.16, 0, -far, 2))]
    code, figures = run(write_gds(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["m1_e_violations"] == 1
    assert figures["m1_e_min_um"] == pytest.approx(0.21, abs=1e-4)


THRESHOLDS = [
    # rule, layer, width just above, width just below, run just above, run just below, space
    ("m1_e", "metal1", 0.31, 0.29, 1.05, 0.95, 0.21),
    ("m2_e", "metal2", 0.40, 0.38, 1.05, 0.95, 0.23),
    ("m4_e", "metal4", 0.40, 0.38, 1.05, 0.95, 0.23),
    ("m1_f", "metal1", 10.1, 9.9, 10.1, 9.9, 0.5),
    ("m5_f", "metal5", 10.1, 9.9, 10.1, 9.9, 0.5),
    ("tm2_br", "topmetal2", 5.1, 4.9, 50.5, 49.5, 4.9),
]


@pytest.mark.parametrize("rule, key, wide, narrow, long, short, space", THRESHOLDS)
def test_width_and_run_thresholds(tmp_path, rule, key, wide, narrow, long, short, space):
    width = 2.0 if key == "topmetal2" else 0.2
    code, figures = run(write_gds(tmp_path / "a.gds", pair(key, wide, width, space, long, True)))
    assert code == 1
    assert figures[f"{rule}_violations"] == 1
    assert figures[f"{key}_wide_space_violations"] >= 1

    code, figures = run(write_gds(tmp_path / "b.gds", pair(key, narrow, width, space, long, True)))
    assert figures[f"{rule}_pairs"] == 0

    code, figures = run(write_gds(tmp_path / "c.gds", pair(key, wide, width, space, short, True)))
    assert figures[f"{rule}_pairs"] == 0


def test_run_between_limits_takes_the_lower_rule(tmp_path):
    # 10.5 um wide but only 5 um of run: 0.24 um applies, not 0.6 um
    code, figures = run(write_gds(tmp_path / "a.gds", pair("metal3", 10.5, 0.2, 0.3, 5.0, True)))
    assert code == 0
    assert figures["m3_f_pairs"] == 0
    assert figures["m3_e_min_um"] == pytest.approx(0.3, abs=1e-4)


# inputs that must fail

def test_layout_without_metal1_fails(tmp_path):
    path = tmp_path / "a.gds"
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*LAYERS["activ"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    code, figures = run(path)
    assert code == 2
    assert figures == {}


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "none.gds")
    assert code == 2
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    code, figures = run(path)
    assert code == 2
    assert figures == {}


def test_missing_top_cell_fails(tmp_path):
    code, _ = run(write_gds(tmp_path / "a.gds", tie(0)), "--top", "nocell")
    assert code == 2


def test_missing_layer_map_fails(tmp_path):
    code, _ = run(write_gds(tmp_path / "a.gds", tie(0)), "--lyp", str(tmp_path / "none.lyp"))
    assert code == 2


def test_layer_map_without_metal_fails(tmp_path):
    lyp = tmp_path / "short.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0@1</source></properties></layer-properties>")
    code, _ = run(write_gds(tmp_path / "a.gds", tie(0)), "--lyp", str(lyp))
    assert code == 2


def test_empty_top_cells_fail(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    code, _ = run(path)
    assert code == 2
