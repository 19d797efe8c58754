# ============================================================================
# test_layout_rules.py   own LU.b and wide-metal checks, the core's drawing
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from montane import layout_rules                  # noqa: E402

ACTIV, CONT, METAL1, METAL2, PSD = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0)
NWELL, NBULAY, TOPMETAL2 = (31, 0), (32, 0), (134, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def n_plus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


def tie(x0, y0, x1=None, y1=None, contact=True):
    """A 1 um substrate tie at (x0, y0), with pSD, Metal1 and a contact."""
    x1 = x0 + 1.0 if x1 is None else x1
    y1 = y0 + 1.0 if y1 is None else y1
    shapes = [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1), (METAL1, x0, y0, x1, y1)]
    if contact:
        shapes.append((CONT, x0 + 0.1, y0 + 0.1, x0 + 0.26, y0 + 0.26))
    return shapes


def write(path, shapes):
    cell = gdstk.Cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def measure(tmp_path, shapes, capsys):
    code = layout_rules.main([str(write(tmp_path / "case.gds", shapes))])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# A tie 2 um from its N+, so that the metal cases pass LU.b
QUIET = n_plus(-10, -10, -9, -9) + tie(-7, -10)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gap, passes", [(19.0, True), (21.0, False)])
def test_tie_at_19_passes_and_21_fails(tmp_path, capsys, gap, passes):
    # The far corner of the N+ square at x = 0 is gap from the tie's edge
    code, figures, err = measure(tmp_path, n_plus(0, 0, 1, 1) + tie(gap, 0), capsys)
    assert figures["lub_worst_um"] == pytest.approx(gap, abs=0.01)
    assert figures["lub_worst_x_um"] == pytest.approx(0.0)
    assert (code == 0) == passes
    assert ("LU.b" in err) != passes


def test_bar_from_5_to_45_um_fails_by_its_far_end(tmp_path, capsys):
    code, figures, err = measure(tmp_path, tie(-1, 0) + n_plus(5, 0, 45, 1), capsys)
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(45.0, abs=0.01)
    assert figures["lub_worst_x_um"] == pytest.approx(45.0)
    assert figures["lub_pieces_over_20_um"] == 25
    assert "LU.b" in err


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_of_two_parts_in_either_order(tmp_path, capsys, order):
    near = n_plus(0, 5, 1, 6)      # 5 um from the tie
    far = n_plus(0, 25, 1, 26)     # 15 um from the tie
    parts = far + near if order == "worse first" else near + far
    code, figures, _ = measure(tmp_path, parts + tie(0, 10, 1, 11), capsys)
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lub_worst_y_um"] == pytest.approx(26.0)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_failing_part_is_found_in_either_order(tmp_path, capsys, order):
    near = n_plus(0, 5, 1, 6)
    far = n_plus(0, 31, 1, 32)     # 21 um from the tie
    parts = far + near if order == "worse first" else near + far
    code, figures, _ = measure(tmp_path, parts + tie(0, 10, 1, 11), capsys)
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.01)
    assert figures["lub_pieces_over_20_um"] == 1


def test_tie_without_contact_does_not_count(tmp_path, capsys):
    shapes = n_plus(0, 0, 1, 1) + tie(3, 0, contact=False) + tie(30, 0)
    code, figures, _ = measure(tmp_path, shapes, capsys)
    assert code == 1
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_n_plus_in_nwell_is_not_measured(tmp_path, capsys):
    shapes = n_plus(0, 0, 1, 1) + tie(3, 0) + n_plus(60, 0, 61, 1) + [(NWELL, 59, -1, 62, 2)]
    code, figures, _ = measure(tmp_path, shapes, capsys)
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(3.0, abs=0.01)


def test_isolated_well_counts_only_its_own_ties(tmp_path, capsys):
    well = [(NBULAY, 0, 0, 10, 10)]
    inside = n_plus(2, 2, 3, 3)
    code, _, _ = measure(tmp_path, well + inside + tie(12, 2), capsys)
    assert code == 1
    code, figures, _ = measure(tmp_path, well + inside + tie(12, 2) + tie(6, 2), capsys)
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(4.0, abs=0.01)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def pair(layer, width, length, space, run=None, other_width=0.2):
    """A line of the given width and a narrow neighbour over a run, in um."""
    run = length if run is None else run
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + other_width, run)]


def violations(tmp_path, capsys, shapes):
    code, figures, err = measure(tmp_path, QUIET + shapes, capsys)
    assert (code == 0) == (figures["wide_metal_violations"] == 0)
    return figures["wide_metal_violations"], err


@pytest.mark.parametrize("case, shapes, rule", [
    ("Metal1 at 0.21 um",        pair(METAL1, 1.0, 5.0, 0.21),               "M1.e"),
    ("Metal1 run 1.2 um",        pair(METAL1, 1.0, 5.0, 0.20, run=1.2),      "M1.e"),
    ("Metal1 line 0.32 um",      pair(METAL1, 0.32, 5.0, 0.20),              "M1.e"),
    ("Metal2 at 0.23 um",        pair(METAL2, 0.5, 5.0, 0.23),               "M2.e"),
    ("Metal2 0.6 um rule",       pair(METAL2, 11.0, 12.0, 0.55, run=11.0),   "M2.f"),
    ("Metal1 0.6 um rule",       pair(METAL1, 11.0, 12.0, 0.55, run=11.0),   "M1.f"),
    ("TopMetal2 at 4.9 um",      pair(TOPMETAL2, 6.0, 60.0, 4.9, other_width=2.0), "TM2.bR"),
])
def test_space_just_inside_a_rule_fails(tmp_path, capsys, case, shapes, rule):
    count, err = violations(tmp_path, capsys, shapes)
    assert count >= 1, case
    assert rule in err


@pytest.mark.parametrize("case, shapes", [
    ("Metal1 at 0.23 um",        pair(METAL1, 1.0, 5.0, 0.23)),
    ("Metal1 run 0.9 um",        pair(METAL1, 1.0, 5.0, 0.20, run=0.9)),
    ("Metal1 line 0.30 um",      pair(METAL1, 0.30, 5.0, 0.20)),
    ("Metal2 at 0.25 um",        pair(METAL2, 0.5, 5.0, 0.25)),
    ("Metal2 line 0.38 um",      pair(METAL2, 0.38, 5.0, 0.22)),
    ("Metal2 0.6 um rule",       pair(METAL2, 11.0, 12.0, 0.65, run=11.0)),
    ("Metal2 run 9 um",          pair(METAL2, 11.0, 12.0, 0.55, run=9.0)),
    ("TopMetal2 at 5.1 um",      pair(TOPMETAL2, 6.0, 60.0, 5.1, other_width=2.0)),
    ("TopMetal2 run 45 um",      pair(TOPMETAL2, 6.0, 60.0, 4.9, run=45.0, other_width=2.0)),
])
def test_space_just_outside_a_rule_passes(tmp_path, capsys, case, shapes):
    count, _ = violations(tmp_path, capsys, shapes)
    assert count == 0, case


def test_wide_line_either_side_and_notch(tmp_path, capsys):
    left = [(METAL1, 0, 0, 0.2, 5.0), (METAL1, 0.41, 0, 1.41, 5.0)]
    count, _ = violations(tmp_path, capsys, left)
    assert count == 1
    notch = [(METAL1, 0, 0, 1.0, 5.0), (METAL1, 1.21, 0, 1.41, 5.0), (METAL1, 0, 5.0, 1.41, 5.5)]
    count, _ = violations(tmp_path, capsys, notch)
    assert count == 1


# ----------------------------------------------------------------------------
# Input that can't be measured
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert layout_rules.main([str(path)]) == 2
    assert capsys.readouterr().out == ""


def test_truncated_file_fails(tmp_path, capsys):
    whole = write(tmp_path / "whole.gds", QUIET).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert layout_rules.main([str(path)]) == 2


def test_layout_without_n_plus_fails(tmp_path, capsys):
    code, _, err = measure(tmp_path, tie(0, 0), capsys)
    assert code == 2
    assert "nothing to measure" in err


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
def load_core_layout():
    spec = importlib.util.spec_from_file_location("ptat_core_layout", ROOT / "layout" / "ptat_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_core(module, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(module.build())
    library.write_gds(path)
    return path


# Every count and size moved from the drawn one
RESIZED = {"N1": (400.0, 1.5, 40, 1, 1), "N2": (400.0, 1.5, 40, 1, 8), "N5": (6.0, 3.0, 2, 1, 1),
           "N3": (6.0, 8.0, 20, 5, 1), "N4": (0.6, 9.0, 2, 5, 6), "M1": (6.0, 0.6, 20, 1, 8),
           "SP": (2.0, 0.5, 2, 1, 1)}


@pytest.mark.parametrize("resized", [False, True])
def test_core_passes_own_rules_as_drawn_and_resized(tmp_path, capsys, resized):
    core = load_core_layout()
    if resized:
        core.SIZES.update({name: core.Size(*size) for name, size in RESIZED.items()})
    code = layout_rules.main([str(write_core(core, tmp_path / "core.gds"))])
    assert code == 0, capsys.readouterr().err


def test_m1_units_on_vtd_sit_at_the_centre():
    core = load_core_layout()
    grid = core.m1_array(core.Size(4.8, 2.2, 16, 1, 8), 3)
    units = [grid.gates[k] for k in range(0, len(grid.gates), len(grid.gates) // 8)]
    assert units == ["g1h", "g1h", "vtd", "vtd", "vtd", "g1h", "g1h", "g1h"]
    assert grid.columns * len(grid.gates) == 8 * 16
    assert grid.nodes[0] == "vts" and grid.nodes[-1] == "vts"


def test_grid_refuses_a_third_gate_and_a_short_right_spine():
    core = load_core_layout()
    cell = core.Core()
    three = core.Device(4, 0.3, 2.2, "vtd", core.alternate("vts", "vtd", 3), gates=["vtd", "g1h", "g4w"])
    with pytest.raises(ValueError, match="two spines"):
        cell.grid(0.0, 0.0, three)
    short = core.Device(4, 0.3, 0.45, "vtd", core.alternate("vts", "vtd", 2), gates=["vtd", "g1h"])
    with pytest.raises(ValueError, match="right spine"):
        cell.grid(0.0, 0.0, short)
