import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
IND = (27, 0)


def make_layout(shapes, base=True, name="probe"):
    """Layout of one cell from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if base:
        # tie and a short Metal1 stub far away, so that every layout has the layers of a transistor cell
        shapes = list(shapes) + [(ACTIV, 500, 500, 501, 501), (PSD, 499.9, 499.9, 501.1, 501.1),
                                 (METAL1, 500, 500, 500.2, 500.2)]
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def run(shapes, base=True):
    layout, cell = make_layout(shapes, base)
    violations, summaries = rules.measure(layout, cell)
    return violations, {summary.rule: summary for summary in summaries}


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def figure(summary):
    return float(re.search(r"(\d+\.\d+) um", summary.figure).group(1))


# LU.b

def tie_at(distance):
    """N+ area 2 um long with a tie whose far side is the given distance from the N+ far end."""
    right = 2 - distance
    return [(ACTIV, 0, 0, 2, 1)] + tie(right - 1, 0, right, 1)


def test_latchup_tie_at_19_um_is_clean():
    violations, summaries = run(tie_at(19))
    assert violations == []
    assert summaries["LU.b"].violations == 0
    assert figure(summaries["LU.b"]) == pytest.approx(19.0, abs=0.01)


def test_latchup_tie_at_21_um_is_flagged_at_the_far_end():
    violations, summaries = run(tie_at(21))
    assert [violation.rule for violation in violations] == ["LU.b"]
    assert violations[0].layer == "Activ"
    assert (violations[0].x, violations[0].y) == pytest.approx((1.5, 0.5), abs=0.01)
    assert "farthest 21.00 um" in violations[0].detail
    assert summaries["LU.b"].violations == 1


def test_latchup_edge_of_the_rule():
    assert run(tie_at(20))[0] == []
    assert len(run(tie_at(20.005))[0]) == 1


def diagonal(distance):
    """N+ square whose far corner is the given distance from a tie's corner on the diagonal."""
    offset = round(distance / math.sqrt(2) - 1, 3)
    return [(ACTIV, 0, 0, 1, 1)] + tie(-offset - 1, -offset - 1, -offset, -offset)


def test_latchup_is_euclidean_on_a_diagonal():
    violations, _ = run(diagonal(19.5))
    assert violations == []
    violations, summaries = run(diagonal(20.5))
    assert [violation.rule for violation in violations] == ["LU.b"]
    assert figure(summaries["LU.b"]) == pytest.approx(20.5, abs=0.01)


def ring(half_inside, width=1.0):
    outer = half_inside + width
    return (tie(-outer, -outer, outer, -half_inside) + tie(-outer, half_inside, outer, outer)
            + tie(-outer, -half_inside, -half_inside, half_inside)
            + tie(half_inside, -half_inside, outer, half_inside))


def test_latchup_guard_ring_reaches_the_middle():
    inner = [(ACTIV, -18, -18, 18, 18)]
    violations, summaries = run(inner + ring(19))
    assert violations == []
    assert figure(summaries["LU.b"]) == pytest.approx(19.0, abs=0.01)
    violations, _ = run(inner + ring(21))
    assert len(violations) == 1
    assert (violations[0].x, violations[0].y) == pytest.approx((0, 0), abs=0.01)


def test_latchup_farthest_of_two_areas_in_both_orders():
    near = [(ACTIV, 0, 0, 2, 1)] + tie(-14, 0, -13, 1)
    far = [(ACTIV, 0, 50, 2, 51)] + tie(-17, 50, -16, 51)
    for shapes in (near + far, far + near):
        violations, summaries = run(shapes)
        assert violations == []
        assert figure(summaries["LU.b"]) == pytest.approx(18.0, abs=0.01)


def test_latchup_worst_of_two_violations_in_both_orders():
    near = [(ACTIV, 0, 0, 2, 1)] + tie(-20, 0, -19, 1)
    far = [(ACTIV, 0, 50, 2, 51)] + tie(-22, 50, -21, 51)
    for shapes in (near + far, far + near):
        violations, summaries = run(shapes)
        assert len(violations) == 2
        assert figure(summaries["LU.b"]) == pytest.approx(23.0, abs=0.01)


def test_latchup_tie_inside_nwell_does_not_count():
    shapes = tie_at(21) + tie(-4, 0, -3, 1) + [(NWELL, -5, -1, -2, 2)]
    violations, _ = run(shapes)
    assert [violation.rule for violation in violations] == ["LU.b"]


def test_latchup_tie_without_psd_is_n_plus():
    violations, summaries = run([(ACTIV, 0, 0, 2, 1), (ACTIV, -17, 0, -16, 1), (METAL1, 0, 0, 0.2, 0.2)],
                                base=False)
    assert len(violations) == 2
    assert summaries["LU.b"].figure == "no substrate tie in the cell"


def test_latchup_skips_n_plus_in_nwell_and_under_pwell_block():
    shapes = tie_at(30) + [(NWELL, -1, -1, 3, 2)]
    assert run(shapes)[0] == []
    shapes = tie_at(30) + [(PWELL_BLOCK, -1, -1, 3, 2)]
    assert run(shapes)[0] == []


# Wide-metal spacing

LAYERS = {
    "Metal1": ((8, 0), "M1.e", 0.30, 1.0, 0.22, 0.2),
    "Metal2": ((10, 0), "M2.e", 0.39, 1.0, 0.24, 0.2),
    "Metal3": ((30, 0), "M3.e", 0.39, 1.0, 0.24, 0.2),
    "Metal4": ((50, 0), "M4.e", 0.39, 1.0, 0.24, 0.2),
    "Metal5": ((67, 0), "M5.e", 0.39, 1.0, 0.24, 0.2),
    "TopMetal2": ((134, 0), "TM2.bR", 5.0, 50.0, 5.0, 2.0),
}


def pair(layer, width, space, run, neighbour=0.2, length=None):
    """Wide line from y = 0 and a narrow neighbour beside it over the given run."""
    length = length or max(20.0, 3 * run)
    start = (length - run) / 2
    right = width + space
    return [(layer, 0, 0, width, length), (layer, right, start, right + neighbour, start + run)]


def wide_hits(violations, rule):
    return [violation for violation in violations if violation.rule == rule]


def step(value):
    """Offset for just above and just below a rule value."""
    return 0.01 if value < 1 else 0.02 * value


@pytest.mark.parametrize("layer_name", LAYERS)
def test_wide_space_either_side_of_the_rule(layer_name):
    layer, rule, width, run_length, space, neighbour = LAYERS[layer_name]
    wide = width + step(width)
    long_run = 2 * run_length

    violations, summaries = run(pair(layer, wide, space + step(space), long_run, neighbour))
    assert violations == []
    assert figure(summaries[rule]) == pytest.approx(space + step(space), abs=0.001)
    assert run(pair(layer, wide, space, long_run, neighbour))[0] == []

    violations, summaries = run(pair(layer, wide, space - step(space), long_run, neighbour))
    assert [(violation.rule, violation.layer) for violation in violations] == [(rule, layer_name)]
    x, y = violations[0].x, violations[0].y
    assert x == pytest.approx(wide + (space - step(space)) / 2, abs=0.001)
    assert y == pytest.approx(max(20.0, 3 * long_run) / 2, abs=0.001)
    assert summaries[rule].violations == 1


@pytest.mark.parametrize("layer_name", LAYERS)
def test_wide_space_run_either_side_of_the_rule(layer_name):
    layer, rule, width, run_length, space, neighbour = LAYERS[layer_name]
    wide = width + step(width)
    close = space - step(space)

    violations, _ = run(pair(layer, wide, close, run_length - step(run_length), neighbour))
    assert violations == []
    assert run(pair(layer, wide, close, run_length, neighbour))[0] == []
    violations, _ = run(pair(layer, wide, close, run_length + step(run_length), neighbour))
    assert [violation.rule for violation in violations] == [rule]
    assert f"{run_length + step(run_length):.3f} um run" in violations[0].detail


@pytest.mark.parametrize("layer_name", LAYERS)
def test_wide_space_width_either_side_of_the_rule(layer_name):
    layer, rule, width, run_length, space, neighbour = LAYERS[layer_name]
    close = space - step(space)
    long_run = 2 * run_length

    violations, summaries = run(pair(layer, width - step(width), close, long_run, neighbour))
    assert violations == []
    assert summaries[rule].figure.startswith("no line wider than")
    violations, _ = run(pair(layer, width, close, long_run, neighbour))
    assert violations == []
    violations, _ = run(pair(layer, width + step(width), close, long_run, neighbour))
    assert [violation.rule for violation in violations] == [rule]


@pytest.mark.parametrize("layer_name,rule,small", [("Metal1", "M1.f", 0.22), ("Metal3", "M3.f", 0.24)])
def test_wide_space_above_10_um(layer_name, rule, small):
    layer = LAYERS[layer_name][0]
    violations, summaries = run(pair(layer, 10.5, 0.61, 10.5, length=30))
    assert violations == []
    assert figure(summaries[rule]) == pytest.approx(0.61, abs=0.001)

    violations, _ = run(pair(layer, 10.5, 0.59, 10.5, length=30))
    assert [violation.rule for violation in violations] == [rule]

    # below 10 um of width or run only the small rule applies
    assert run(pair(layer, 10.5, 0.59, 9.9, length=30))[0] == []
    assert run(pair(layer, 9.9, 0.59, 10.5, length=30))[0] == []
    violations, _ = run(pair(layer, 10.5, small - 0.01, 10.5, length=30))
    assert sorted(violation.rule for violation in violations) == sorted([LAYERS[layer_name][1], rule])


def test_wide_space_inside_one_polygon():
    u_shape = [(METAL1, 0, 0, 0.5, 10), (METAL1, 0, 0, 0.9, 0.5), (METAL1, 0.7, 0, 0.9, 10)]
    violations, _ = run(u_shape)
    assert [violation.rule for violation in violations] == ["M1.e"]
    assert violations[0].x == pytest.approx(0.6, abs=0.001)


def test_wide_space_closest_of_two_neighbours_in_both_orders():
    near = (METAL1, 0.75, 2, 0.95, 6)
    far = (METAL1, -0.55, 12, -0.35, 16)
    line = (METAL1, 0, 0, 0.5, 20)
    for shapes in ([line, near, far], [far, line, near]):
        violations, summaries = run(shapes)
        assert violations == []
        assert figure(summaries["M1.e"]) == pytest.approx(0.25, abs=0.001)
    mirrored = [(METAL1, 0, 0, 0.5, 20), (METAL1, 0.85, 2, 1.05, 6), (METAL1, -0.45, 12, -0.25, 16)]
    assert figure(run(mirrored)[1]["M1.e"]) == pytest.approx(0.25, abs=0.001)


def test_wide_space_on_another_layer_is_not_counted():
    shapes = pair((8, 2), 0.5, 0.2, 5) + pair((5, 0), 0.5, 0.2, 5)
    violations, _ = run(shapes)
    assert violations == []


def test_top_metal_2_not_checked_inside_inductor():
    shapes = pair((134, 0), 5.1, 4.9, 51, neighbour=2.0)
    assert len(run(shapes)[0]) == 1
    assert run(shapes + [(IND, -1, -1, 7, 160)])[0] == []


# Files

def cli(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def write(tmp_path, name, shapes, base=True):
    layout, _ = make_layout(shapes, base)
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_cli_clean_and_violating_files(tmp_path):
    clean = write(tmp_path, "clean.gds", tie_at(19))
    broken = write(tmp_path, "broken.gds", tie_at(21))

    result = cli(clean)
    assert result.returncode == 0, result.stderr
    assert "VIOLATION" not in result.stdout
    assert result.stdout.count("SUMMARY probe") == 1 + len(rules.WIDE_RULES)

    result = cli(clean, broken)
    assert result.returncode == 1
    assert result.stdout.count("VIOLATION probe LU.b Activ") == 1


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_empty_and_garbled_files(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    whole = write(tmp_path, "whole.gds", tie_at(19)).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])

    for path, reason in ((empty, "empty file"), (garbled, "not a GDS"), (truncated, "unreadable GDS")):
        result = cli(path)
        assert result.returncode != 0
        assert reason in result.stderr


def test_cli_bad_file_fails_even_beside_a_clean_one(tmp_path):
    clean = write(tmp_path, "clean.gds", tie_at(19))
    result = cli(clean, tmp_path / "absent.gds")
    assert result.returncode != 0


def test_cli_no_top_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    result = cli(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_cli_two_top_cells(tmp_path):
    layout, _ = make_layout(tie_at(19))
    layout.create_cell("stray")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = cli(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr


def test_cli_layout_of_other_layers(tmp_path):
    path = write(tmp_path, "other.gds", [((0, 0), 0, 0, 5, 5), ((63, 0), 0, 0, 5, 5)], base=False)
    result = cli(path)
    assert result.returncode != 0
    assert "no shapes on Activ" in result.stderr
