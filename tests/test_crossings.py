import importlib.util
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_config = load(ROOT / "crossings" / "make_config.py")
CROSSINGS = tomllib.loads((ROOT / "crossings" / "pepper_trip_crossings.toml").read_text())
SIGNOFF = tomllib.loads((ROOT / "signoff" / "pepper_trip.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "pepper_trip.limits.toml").read_text())


def test_committed_config_is_the_scripts_output():
    # On a failure, run "python3 crossings/make_config.py" after changing signoff/.
    committed = (ROOT / "crossings" / "pepper_trip_crossings.toml").read_text()
    assert committed == make_config.text()


def test_six_crossings():
    corners = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"], c["hbt"])
               for c in CROSSINGS["corner"]}
    assert corners == {
        ("ss", 1.08, 125, "wcs", "wcs", "wcs"), ("ff", 1.32, -40, "bcs", "bcs", "bcs"),
        ("ff", 1.08, 125, "bcs", "bcs", "bcs"), ("ss", 1.32, -40, "wcs", "wcs", "wcs"),
        ("ss", 1.08, -40, "bcs", "bcs", "bcs"), ("ff", 1.32, 125, "wcs", "wcs", "wcs"),
    }
    locked = {corner["name"]: corner["params"] for corner in LIMITS["corner"]}
    assert all(corner["params"] == locked["typ"] for corner in CROSSINGS["corner"])


def test_same_benches_and_cells():
    with_corners = [bench for bench in SIGNOFF["bench"] if "no_corners" not in bench]
    assert CROSSINGS["bench"] == with_corners
    assert CROSSINGS["library"] == SIGNOFF["library"]
    assert CROSSINGS["cell"] == SIGNOFF["cell"]
    assert {cell["name"] for cell in CROSSINGS["cell"] if "layout" in cell} == {"comparator",
                                                                                 "phase_gen"}
    assert CROSSINGS["spice"] == SIGNOFF["spice"]


def test_every_row_on_a_bench_is_kept_with_its_bounds():
    benches = {bench["name"] for bench in SIGNOFF["bench"] if "no_corners" not in bench}
    kept = {(row["figure"], str(row.get("at")), row.get("min"), row.get("max"),
             row.get("stretch", False)) for row in CROSSINGS["spec"]}
    for row in LIMITS["spec"] + SIGNOFF["spec"]:
        if row["figure"].split(".")[0] in benches and "samples" not in row:
            assert (row["figure"], str(row.get("at")), row.get("min"), row.get("max"),
                    row.get("stretch", False)) in kept, row["name"]
    assert not any("corners" in row or "samples" in row for row in CROSSINGS["spec"])


def test_rows_held_at_all_corners_win_over_their_restricted_copies():
    rows = [{"name": "one_corner", "figure": "b.x", "max": 0, "corners": ["typ"]},
            {"name": "every_corner", "figure": "b.x", "max": 0},
            {"name": "other", "figure": "b.y", "max": 1}]
    kept = make_config.crossing_rows(rows, {"b"})
    assert [row["name"] for row in kept] == ["every_corner", "other", "offset_nominal_mv"]
    tighter = [{"name": "one_corner", "figure": "b.x", "max": 0, "corners": ["typ"]},
               {"name": "every_corner", "figure": "b.x", "max": 1}]
    kept = make_config.crossing_rows(tighter, {"b"})
    assert [(row["name"], row["max"]) for row in kept[:2]] == [("one_corner", 0),
                                                              ("every_corner", 1)]
