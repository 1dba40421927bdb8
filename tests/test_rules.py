import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

SCRIPT = Path(rules.__file__)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="top", sub_shapes=None, sub_places=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if sub_shapes:
        sub = layout.create_cell("sub")
        for layer, boxes in sub_shapes.items():
            for box in boxes:
                sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in sub_places:
            top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(capsys, check, path, cell="top"):
    code = rules.main([check, str(path), cell])
    out = capsys.readouterr()
    return code, out.out, out.err


def figure(capsys, check, path, cell="top"):
    code, out, err = run(capsys, check, path, cell)
    assert code == 0, err
    name, value = out.strip().split(" = ")
    assert name == {"latchup": "latchup_violations", "spacing": "wide_spacing_violations"}[check]
    return int(value)


# latch-up

def tie(x, y, contact=True):
    shapes = {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]}
    if contact:
        shapes[CONT] = [(x + 0.4, y + 0.4, x + 0.56, y + 0.56)]
    return shapes


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def nplus(x0, y0, x1, y1):
    return {ACTIV: [(x0, y0, x1, y1)]}


# N+ areas 2 um wide whose far side is 17, 20, 20.01 and 27 um beyond the tie
@pytest.mark.parametrize("near, expected", [(15, 0), (18, 0), (18.01, 1), (25, 1)])
def test_latchup_tie_distance(tmp_path, capsys, near, expected):
    shapes = merge(tie(0, 0), nplus(1 + near, 0, 3 + near, 1))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == expected


def test_latchup_no_tie(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 1)
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 1


def test_latchup_tap_without_contact_is_no_tie(tmp_path, capsys):
    shapes = merge(tie(0, 0, contact=False), nplus(16, 0, 18, 1))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 1


def test_latchup_tap_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = merge(tie(0, 0), nplus(16, 0, 18, 1), {NWELL: [(-1, -1, 2, 2)]})
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 1


def test_latchup_nplus_in_nwell_does_not_count(tmp_path, capsys):
    shapes = merge(tie(0, 0), nplus(16, 0, 18, 1), nplus(40, 0, 42, 1), {NWELL: [(39, -1, 43, 2)]})
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 0


@pytest.mark.parametrize("cover", [NSD_BLOCK, PWELL_BLOCK])
def test_latchup_blocked_activ_does_not_count(tmp_path, capsys, cover):
    shapes = merge(tie(0, 0), nplus(16, 0, 18, 1), nplus(40, 0, 42, 1), {cover: [(39, -1, 43, 2)]})
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 0


def test_latchup_psd_covers_part_of_an_area(tmp_path, capsys):
    # pSD over the far 10.5 um of a 30 um area leaves N+ up to 20 um from the tie
    shapes = merge(tie(0, 0), nplus(1.5, 0, 31.5, 1), {PSD: [(21, -1, 32, 2)]})
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 0


def test_latchup_long_area_far_end_out_of_reach(tmp_path, capsys):
    shapes = merge(tie(0, 0), nplus(5, 0, 45, 1))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 1


def test_latchup_long_area_between_two_ties(tmp_path, capsys):
    shapes = merge(tie(0, 0), tie(40, 0), nplus(2, 0, 39, 1))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 0


def test_latchup_middle_out_of_reach_and_both_ends(tmp_path, capsys):
    # ties at both ends of a 60 um area leave its middle out of reach, one at its
    # middle leaves both ends out
    ends = merge(tie(0, 0), tie(62, 0), nplus(1.5, 0, 61.5, 1))
    middle = merge(tie(30, 2), nplus(0, 0, 61, 1))
    assert figure(capsys, "latchup", write_gds(tmp_path / "ends.gds", ends)) == 1
    assert figure(capsys, "latchup", write_gds(tmp_path / "middle.gds", middle)) == 2


def test_latchup_guard_ring_leaves_its_centre_out_of_reach(tmp_path, capsys):
    ring = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 0, 1, 60), (59, 0, 60, 60)]
    shapes = merge({ACTIV: ring, PSD: ring, CONT: [(0.4, 0.4, 0.56, 0.56)]},
                   nplus(2, 2, 4, 4), nplus(29, 29, 31, 31))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 1


# far corner 14 * sqrt(2) = 19.8 um and 14.2 * sqrt(2) = 20.08 um from the tie's corner
@pytest.mark.parametrize("offset, expected", [(13, 0), (13.2, 1)])
def test_latchup_distance_is_euclidean(tmp_path, capsys, offset, expected):
    shapes = merge(tie(0, 0), nplus(1 + offset, 1 + offset, 2 + offset, 2 + offset))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == expected


def test_latchup_counts_every_area(tmp_path, capsys):
    shapes = merge(tie(0, 0), nplus(10, 0, 12, 1), nplus(30, 0, 32, 1), nplus(0, 30, 2, 32))
    assert figure(capsys, "latchup", write_gds(tmp_path / "a.gds", shapes)) == 2


def test_latchup_flattens_subcells(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", tie(0, 0), sub_shapes=nplus(0, 0, 2, 1), sub_places=[(10, 0), (40, 0)])
    assert figure(capsys, "latchup", path) == 1


def test_latchup_needs_activ(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 1, 1)]})
    code, out, err = run(capsys, "latchup", path)
    assert code != 0 and "=" not in out and "Activ" in err


# wide-metal spacing

def pair(layer, wide, narrow, gap, run, narrow_run=None, rotate=False, mirror=False):
    """A line `wide` um wide and `run` um long with a second line `gap` um beside it."""
    boxes = [(0, 0, wide, run), (wide + gap, 0, wide + gap + narrow, narrow_run or run)]
    if mirror:
        boxes = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes]
    if rotate:
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    return {layer: boxes}


def spacing(tmp_path, capsys, shapes, name="a.gds"):
    return figure(capsys, "spacing", write_gds(tmp_path / name, shapes))


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.22, 0), (0.23, 0)])
@pytest.mark.parametrize("rotate, mirror", [(False, False), (False, True), (True, False), (True, True)])
def test_metal1_beside_wide_line(tmp_path, capsys, gap, expected, rotate, mirror):
    shapes = pair(METAL1, 0.35, 0.2, gap, 5, rotate=rotate, mirror=mirror)
    assert spacing(tmp_path, capsys, shapes) == expected


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_narrow_lines_pass(tmp_path, capsys, width):
    assert spacing(tmp_path, capsys, pair(METAL1, width, 0.2, 0.21, 5)) == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run(tmp_path, capsys, run, expected):
    assert spacing(tmp_path, capsys, pair(METAL1, 0.35, 0.2, 0.21, 5, narrow_run=run)) == expected


def test_metal1_two_wide_lines_count_once(tmp_path, capsys):
    assert spacing(tmp_path, capsys, pair(METAL1, 0.35, 0.35, 0.21, 5)) == 1


def test_metal1_notch_counts(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 0.35, 5), (0.56, 0, 0.76, 5), (0, -0.5, 0.76, 0)]}
    assert spacing(tmp_path, capsys, shapes) == 1


def test_metal1_narrow_line_between_wide_lines(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 0.35, 5), (0.56, 0, 0.76, 5), (0.97, 0, 1.32, 5)]}
    assert spacing(tmp_path, capsys, shapes) == 2


def test_metal1_no_count_through_a_line(tmp_path, capsys):
    # 0.52 um from the 12 um plate to the third line, but the second line stands between
    shapes = {METAL1: [(0, 0, 12, 12), (12.18, 0, 12.34, 12), (12.52, 0, 12.72, 12)]}
    assert spacing(tmp_path, capsys, shapes) == 2


def test_metal1_wide_part_must_face_the_gap(tmp_path, capsys):
    # a 0.2 um line with a 0.5 um square bump on its far side runs 5 um beside a neighbour
    shapes = {METAL1: [(0, 0, 0.2, 5), (-0.3, 2, 0, 2.5), (0.41, 0, 0.61, 5)]}
    assert spacing(tmp_path, capsys, shapes) == 0


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("wide, gap, expected", [
    (0.4, 0.23, 1), (0.4, 0.24, 0), (0.4, 0.25, 0), (0.39, 0.23, 0),
])
def test_middle_metal_beside_wide_line(tmp_path, capsys, layer, wide, gap, expected):
    assert spacing(tmp_path, capsys, pair(layer, wide, 0.2, gap, 5)) == expected


def test_middle_metal_run(tmp_path, capsys):
    assert spacing(tmp_path, capsys, pair(METAL3, 0.4, 0.2, 0.23, 5, narrow_run=0.9), "short.gds") == 0
    assert spacing(tmp_path, capsys, pair(METAL3, 0.4, 0.2, 0.23, 5, narrow_run=1.1), "long.gds") == 1


@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("wide, gap, narrow_run, expected", [
    (12, 0.5, 12, 1), (12, 0.6, 12, 0), (12, 0.7, 12, 0),
    (10, 0.5, 12, 0), (10.1, 0.5, 12, 1),
    (12, 0.5, 10, 0), (12, 0.5, 10.1, 1),
])
def test_ten_micron_rule(tmp_path, capsys, layer, wide, gap, narrow_run, expected):
    assert spacing(tmp_path, capsys, pair(layer, wide, 0.5, gap, 20, narrow_run=narrow_run)) == expected


def test_gap_breaking_both_rules_counts_twice(tmp_path, capsys):
    assert spacing(tmp_path, capsys, pair(METAL1, 12, 0.5, 0.2, 20)) == 2


@pytest.mark.parametrize("wide, gap, narrow_run, expected", [
    (6, 4.9, 60, 1), (6, 5.0, 60, 0), (6, 5.1, 60, 0),
    (5, 4.9, 60, 0), (6, 4.9, 50, 0), (6, 4.9, 51, 1),
])
def test_topmetal2(tmp_path, capsys, wide, gap, narrow_run, expected):
    assert spacing(tmp_path, capsys, pair(TOPMETAL2, wide, 2.5, gap, 60, narrow_run=narrow_run)) == expected


def test_spacing_counts_every_layer(tmp_path, capsys):
    shapes = merge(pair(METAL1, 0.35, 0.2, 0.21, 5), {METAL4: [(20, 0, 20.4, 5), (20.63, 0, 20.83, 5)]},
                   {TOPMETAL1: [(40, 0, 46, 60), (50.9, 0, 52.9, 60)]})
    assert spacing(tmp_path, capsys, shapes) == 2


def test_spacing_flattens_subcells(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", {}, sub_shapes={METAL2: [(0, 0, 0.4, 5)]}, sub_places=[(0, 0), (0.63, 0)])
    assert figure(capsys, "spacing", path) == 1


def test_spacing_needs_metal(tmp_path, capsys):
    path = write_gds(tmp_path / "a.gds", {TOPMETAL1: [(0, 0, 6, 60)], ACTIV: [(0, 0, 1, 1)]})
    code, out, err = run(capsys, "spacing", path)
    assert code != 0 and "=" not in out and "Metal" in err


def test_projected_length():
    edge = db.Edge(0, 0, 0, 5000)
    assert rules.projected_length(db.Edge(100, 1000, 100, 3000), edge) == 2000
    assert rules.projected_length(db.Edge(100, 3000, 100, 1000), edge) == 2000
    assert rules.projected_length(db.Edge(100, 4000, 100, 7000), edge.swapped_points()) == 1000
    assert rules.projected_length(db.Edge(100, 6000, 100, 7000), edge) == 0


# unusable input

def unusable(tmp_path):
    good = write_gds(tmp_path / "good.gds", merge(tie(0, 0), pair(METAL1, 0.35, 0.2, 0.21, 5)))
    data = good.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(data[:4] + bytes((37 * k + 11) % 256 for k in range(400)))
    text = tmp_path / "text.gds"
    text.write_text("scupl_core\n")
    oasis = tmp_path / "oasis.gds"
    layout = db.Layout()
    layout.read(str(good))
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(oasis), options)
    return [
        (tmp_path / "missing.gds", "top", "no such file"),
        (good, "scupl_core", "no cell named scupl_core"),
        (cut, "top", "unreadable GDS"),
        (noise, "top", "unreadable GDS"),
        (text, "top", "not a GDS file"),
        (oasis, "top", "not a GDS file"),
    ]


@pytest.mark.parametrize("check", ["latchup", "spacing"])
def test_unusable_input_fails(tmp_path, capsys, check):
    for path, cell, reason in unusable(tmp_path):
        code, out, err = run(capsys, check, path, cell)
        assert code != 0, path
        assert out == "", path
        assert reason in err, path


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "a.gds", merge(tie(0, 0), nplus(30, 0, 32, 1), pair(METAL1, 0.35, 0.2, 0.21, 5)))
    latchup = subprocess.run([sys.executable, str(SCRIPT), "latchup", str(path), "top"],
                             capture_output=True, text=True, check=True)
    assert latchup.stdout == "latchup_violations = 1\n"
    missing = subprocess.run([sys.executable, str(SCRIPT), "spacing", str(tmp_path / "none.gds"), "top"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and missing.stdout == ""
