import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "topmetal2": (134, 0),
    "ind": (27, 0),
}


def draw(path, shapes, cell="core", turn=0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    rotation = db.DTrans(turn, False, 0, 0)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYER[layer])).insert(rotation * db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = rules.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


def tie(x, y, size=1.0):
    return [("activ", (x, y, x + size, y + size)), ("psd", (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def nplus(x, y, size=1.0):
    return [("activ", (x, y, x + size, y + size))]


def isolated_well():
    ring = [(0, 0, 40, 2), (0, 38, 40, 40), (0, 0, 2, 40), (38, 0, 40, 40)]
    return [("nwell", box) for box in ring] + [("nbulay", (0.5, 0.5, 39.5, 39.5))]


# LU.B

@pytest.mark.parametrize("turn", [0, 1, 2, 3], ids=["tie_left", "tie_below", "tie_right", "tie_above"])
@pytest.mark.parametrize("distance, status", [(19.95, 0), (20.05, 1)], ids=["inside", "outside"])
def test_lub_far_edge_of_nplus(tmp_path, capsys, turn, distance, status):
    # The tie spans 0 to 1 um and the far edge of the N+ square lies the given distance beyond it.
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(distance, 0), turn=turn)
    result, figures, err = run(capsys, path)
    assert result == status
    assert float(figures["lub_max_um"]) == pytest.approx(distance, abs=0.002)
    assert ("lub_max_um" in err) == bool(status)


@pytest.mark.parametrize("distance, status", [(19.95, 0), (20.05, 1)])
def test_lub_is_euclidean_on_the_diagonal(tmp_path, capsys, distance, status):
    offset = round(distance / math.sqrt(2), 3)
    path = draw(tmp_path / "core.gds", tie(0, 0, 0.3) + nplus(offset, offset, 0.3))
    result, figures, _ = run(capsys, path)
    assert result == status
    assert float(figures["lub_max_um"]) == pytest.approx(offset * math.sqrt(2), abs=0.002)


def test_lub_ignores_nplus_in_nwell_and_under_pwell_block(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(40, 0) + [("nwell", (39, -1, 42, 2))]
    shapes += nplus(0, 40) + [("pwell_block", (-1, 39, 2, 42))]
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == 0
    assert figures["lub_max_um"] == "none"


def test_lub_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = nplus(0, 0) + tie(5, 0) + [("nwell", (4, -1, 7, 2))]
    result, figures, err = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == 1
    assert figures["lub_max_um"] == "inf"


@pytest.mark.parametrize("tie_x, expected, status", [(15, 5.0, 0), (70, 60.0, 1)], ids=["tie_inside", "tie_far"])
def test_lub_counts_an_isolated_pwell_as_substrate(tmp_path, capsys, tie_x, expected, status):
    shapes = isolated_well() + nplus(10, 10) + tie(tie_x, 10)
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == status
    assert float(figures["lub_max_um"]) == pytest.approx(expected, abs=0.002)


# WIDE METAL

WIDE_CASES = {
    # figure, metal, wide line (width, length), neighbour width, limit
    "metal1": ("metal1_wide_space_min_um", "metal1", (0.5, 5.0), 0.2, 0.22),
    "metal3": ("metal3_wide_space_min_um", "metal3", (0.5, 5.0), 0.2, 0.24),
    "metal2_wide10": ("metal2_wide10_space_min_um", "metal2", (11.0, 12.0), 0.2, 0.6),
    "topmetal2": ("topmetal2_wide_space_min_um", "topmetal2", (6.0, 60.0), 2.0, 5.0),
}


def pair_of_lines(metal, first, second, space, length):
    return [(metal, (0, 0, first, length)), (metal, (first + space, 0, first + space + second, length))]


@pytest.mark.parametrize("case", list(WIDE_CASES))
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "narrow_first"])
@pytest.mark.parametrize("margin, status", [(0.005, 0), (-0.005, 1)], ids=["above", "below"])
def test_wide_space_at_the_limit(tmp_path, capsys, case, wide_first, margin, status):
    figure, metal, (width, length), narrow, limit = WIDE_CASES[case]
    space = limit + margin
    first, second = (width, narrow) if wide_first else (narrow, width)
    path = draw(tmp_path / "core.gds", pair_of_lines(metal, first, second, space, length))
    result, figures, err = run(capsys, path)
    assert result == status
    assert float(figures[figure]) == pytest.approx(space, abs=0.0005)
    assert (figure in err) == bool(status)


def test_space_between_two_wide_lines(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", pair_of_lines("metal1", 0.5, 0.5, 0.2, 5.0))
    result, figures, _ = run(capsys, path)
    assert result == 1
    assert figures["metal1_wide_space_min_um"] == "0.200"


def test_notch_of_a_wide_line(tmp_path, capsys):
    shapes = [("metal1", (0, 0, 0.5, 5)), ("metal1", (0, 0, 1.2, 0.5)), ("metal1", (0.7, 0, 1.2, 5))]
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == 1
    assert figures["metal1_wide_space_min_um"] == "0.200"


@pytest.mark.parametrize("pad, expected", [(2.0, "inf"), (3.0, "0.200")])
def test_run_beside_a_bridge_between_wide_pads(tmp_path, capsys, pad, expected):
    # The gap beside the 0.2 um bridge runs (pad - 0.2) / 2 on each side, so only the wider
    # pads count.
    middle = pad / 2
    shapes = [("metal1", (0, 0, pad, 2)), ("metal1", (middle - 0.1, 2, middle + 0.1, 2.2)),
              ("metal1", (0, 2.2, pad, 4.2))]
    _, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert figures["metal1_wide_space_min_um"] == expected


def test_space_is_measured_from_drawn_edges_only(tmp_path, capsys):
    # The plate's wide part ends across the neck, 0.5 um from the far line, but that edge
    # is inside the metal and borders no space.
    shapes = [("metal1", (0, 0, 20, 20)), ("metal1", (5.5, 20, 14.5, 20.2)), ("metal1", (4, 20.5, 16, 21))]
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == 0
    assert figures["metal1_wide10_space_min_um"] == "inf"
    assert figures["metal1_wide_space_min_um"] == "0.300"


@pytest.mark.parametrize("overlap, expected", [(1.0, "inf"), (1.005, "0.200")])
def test_run_must_exceed_one_micron(tmp_path, capsys, overlap, expected):
    shapes = [("metal1", (0, 0, 0.5, 5)), ("metal1", (0.7, 5 - overlap, 0.9, 9))]
    _, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert figures["metal1_wide_space_min_um"] == expected


@pytest.mark.parametrize("width, expected", [(0.3, "none"), (0.31, "0.200")])
def test_line_must_be_wider_than_the_class(tmp_path, capsys, width, expected):
    path = draw(tmp_path / "core.gds", pair_of_lines("metal1", width, 0.2, 0.2, 5.0))
    _, figures, _ = run(capsys, path)
    assert figures["metal1_wide_space_min_um"] == expected


def test_topmetal2_under_ind_is_no_wide_line(tmp_path, capsys):
    shapes = pair_of_lines("topmetal2", 6.0, 2.0, 4.0, 60.0) + [("ind", (-1, -1, 7, 61))]
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert result == 0
    assert figures["topmetal2_wide_space_min_um"] == "none"


def test_absent_classes_print_none(tmp_path, capsys):
    result, figures, _ = run(capsys, draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0)))
    assert result == 0
    assert len(figures) == 1 + len(rules.WIDE_CLASSES)
    assert all(figures[name] == "none" for name, *_ in rules.WIDE_CLASSES)


# BAD INPUT

def assert_refused(capsys, *arguments):
    status = rules.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    assert status == 2
    assert out == ""
    assert err.startswith("rules: ")


def test_missing_file(tmp_path, capsys):
    assert_refused(capsys, tmp_path / "core.gds")


def test_text_file(tmp_path, capsys):
    path = tmp_path / "core.gds"
    path.write_text("not a layout\n")
    assert_refused(capsys, path)


def test_truncated_file(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0))
    path.write_bytes(path.read_bytes()[:100])
    assert_refused(capsys, path)


def test_header_then_noise(tmp_path, capsys):
    path = tmp_path / "core.gds"
    path.write_bytes(rules.GDS_HEADER + bytes(range(256)) * 4)
    assert_refused(capsys, path)


def test_named_cell_missing(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0), cell="other")
    assert_refused(capsys, path, "--cell", "core")


def test_no_cell_at_all(tmp_path, capsys):
    path = tmp_path / "core.gds"
    layout = db.Layout()
    layout.write(str(path))
    assert_refused(capsys, path)


def test_two_top_cells(tmp_path, capsys):
    path = tmp_path / "core.gds"
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 5000))
    layout.write(str(path))
    assert_refused(capsys, path)


def test_no_shapes_on_the_layers_used(tmp_path, capsys):
    path = tmp_path / "core.gds"
    layout = db.Layout()
    layout.create_cell("core").shapes(layout.layer(99, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    assert_refused(capsys, path)


def test_missing_layer_table(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0))
    assert_refused(capsys, path, "--layers", tmp_path / "sg13g2.lyp")


def test_layer_table_without_a_layer(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0))
    table = tmp_path / "sg13g2.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                     "</properties></layer-properties>\n")
    assert_refused(capsys, path, "--layers", table)


def test_no_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_refused(capsys, draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0)))


# COMMAND LINE

@pytest.mark.parametrize("space, status", [(0.225, 0), (0.215, 1)])
def test_command_line(tmp_path, space, status):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(5, 0) + pair_of_lines("metal1", 0.5, 0.2, space, 5.0))
    done = subprocess.run([sys.executable, "-m", "layout.rules", str(path), "--cell", "core"],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ), timeout=120)
    assert done.returncode == status
    assert f"metal1_wide_space_min_um = {space:.3f}" in done.stdout.splitlines()
    assert "lub_max_um = 5.000" in done.stdout.splitlines()
