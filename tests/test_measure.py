import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, crossings, read_table
from measure.kickback import label, measure, peak_kickback, swing
from measure.latency import judged_decisions, latencies, worst_latency

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 5e-9
EDGE = 50e-12
STEP = 5e-12


def clock_wave(time, vdd, cycles):
    """Bench clock, high for the first half of each period, linear edges."""
    wave = np.zeros_like(time)
    for cycle in range(cycles):
        start = cycle * PERIOD
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - PERIOD / 2) / EDGE, 0, 1)
        wave += rise - fall
    return vdd * wave


def output_wave(time, vdd, toggles, ramp=EDGE):
    """Output that changes state at each toggle time (start of its ramp)."""
    level = np.zeros_like(time)
    state = 0.0
    for toggle in toggles:
        step = np.clip((time - toggle) / ramp, 0, 1)
        level += (1 - 2 * state) * step
        state = 1 - state
    return vdd * level


def falling_edges(cycles):
    """Times at which the clock of clock_wave crosses half supply going down."""
    return np.arange(cycles) * PERIOD + PERIOD / 2 + EDGE / 2


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# crossings

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(time, values, 0.25, "either") == pytest.approx([0.25, 2.75])


# latency

@pytest.mark.parametrize("delays", [(0.6e-9, 0.9e-9, 0.7e-9), (0.9e-9, 0.6e-9, 0.7e-9), (0.6e-9, 0.7e-9, 0.9e-9)])
def test_latency_picks_the_largest_in_any_order(tmp_path, delays):
    vdd, cycles = 1.2, 4
    time = np.arange(0, cycles * PERIOD, STEP)
    edges = falling_edges(cycles)
    # the output ramp is symmetric, so its half-supply crossing is half a ramp after the toggle
    toggles = [edge + delay - EDGE / 2 for edge, delay in zip(edges[1:], delays)]
    clock, output = clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles)
    assert latencies(time, clock, output, vdd, 0) == pytest.approx(delays, abs=1e-13)

    # healthy in even cycles, below in odd ones, as the toggles decide
    rail = np.where(np.floor(time / PERIOD) % 2 == 1, 0.79, 0.81)
    path = write_table(tmp_path / "three.txt", ["time", "v(clk_in)", "v(trip)", "v(rail)"],
                       [time, clock, output, rail])
    worst, count, expected = worst_latency(path, "clk_in", "trip", "rail", vdd, PERIOD, 3)
    assert worst == pytest.approx(max(delays), abs=1e-12)
    assert (count, expected) == (3, 3)


def test_latency_counts_falling_clock_edges_only():
    # Each output change is 0.6 ns after a falling edge and 3.1 ns after a rising one.
    vdd, cycles = 1.2, 3
    time = np.arange(0, cycles * PERIOD, STEP)
    toggles = falling_edges(cycles) + 0.6e-9 - EDGE / 2
    found = latencies(time, clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles), vdd, 0)
    assert found == pytest.approx([0.6e-9] * cycles, abs=1e-13)


def test_latency_slices_at_half_supply():
    # A slow output ramp crosses 0.5 V and 0.6 V at clearly different times.
    vdd, cycles = 1.2, 2
    time = np.arange(0, cycles * PERIOD, STEP)
    edge = falling_edges(cycles)[0]
    found = latencies(time, clock_wave(time, vdd, cycles), output_wave(time, vdd, [edge + 0.2e-9], ramp=1e-9), vdd, 0)
    assert found == pytest.approx([0.7e-9], abs=1e-13)


def test_latency_skips_cycles_without_a_decision():
    vdd, cycles = 1.2, 5
    time = np.arange(0, cycles * PERIOD, STEP)
    edges = falling_edges(cycles)
    toggles = [edges[1] + 0.5e-9, edges[3] + 0.8e-9]
    found = latencies(time, clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles), vdd, 0)
    assert found.size == 2


def test_latency_leaves_a_change_to_the_edge_it_follows():
    # The one change comes after the second falling edge, so the first edge made no decision.
    vdd, cycles = 1.2, 3
    time = np.arange(0, cycles * PERIOD, STEP)
    edges = falling_edges(cycles)
    found = latencies(time, clock_wave(time, vdd, cycles), output_wave(time, vdd, [edges[1] + 0.3e-9]), vdd, 0)
    assert found == pytest.approx([0.3e-9 + EDGE / 2], abs=1e-13)


def test_latency_ignores_edges_before_start():
    vdd, cycles = 1.2, 3
    time = np.arange(0, cycles * PERIOD, STEP)
    edges = falling_edges(cycles)
    toggles = [edges[0] + 2.0e-9, edges[1] + 0.4e-9, edges[2] + 0.4e-9]
    clock, output = clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles)
    assert latencies(time, clock, output, vdd, 0).max() == pytest.approx(2.0e-9 + EDGE / 2, abs=1e-13)
    assert latencies(time, clock, output, vdd, PERIOD).max() == pytest.approx(0.4e-9 + EDGE / 2, abs=1e-13)


def test_latency_needs_the_expected_decisions(tmp_path):
    # Two evaluations after the start, healthy and then below; a third is asked for.
    vdd, cycles = 1.2, 3
    time = np.arange(0, cycles * PERIOD, STEP)
    toggles = [falling_edges(cycles)[2] + 0.5e-9]
    rail = np.where(time < 2 * PERIOD, 0.82, 0.78)
    path = write_table(tmp_path / "two.txt", ["time", "v(clk_in)", "v(trip)", "v(rail)"],
                       [time, clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles), rail])
    assert worst_latency(path, "clk_in", "trip", "rail", vdd, PERIOD, 2)[1:] == (2, 2)
    with pytest.raises(MeasureError):
        worst_latency(path, "clk_in", "trip", "rail", vdd, PERIOD, 3)


def alternating(cycles, vdd, delay=0.7e-9, skip=(), wrong=()):
    """Rail 10 mV either side of 0.8 V, below in odd cycles, and an output that
    follows it after delay, except that the decisions in skip make no change and
    the decisions in wrong go the wrong way while the rail stays where it was."""
    time = np.arange(0, cycles * PERIOD, STEP)
    edges = falling_edges(cycles)
    below = [bool(cycle % 2) for cycle in range(cycles)]
    for cycle in wrong:
        below[cycle] = below[cycle - 1]
    rail = np.full_like(time, 0.81)
    for cycle in range(cycles):
        if below[cycle]:
            rail[(time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)] = 0.79
    toggles = []
    state = False
    for cycle in range(cycles):
        decision = below[cycle] if cycle not in wrong else not below[cycle]
        if cycle in skip:
            continue
        if decision != state:
            toggles.append(edges[cycle] + delay - EDGE / 2)
            state = decision
    return time, clock_wave(time, vdd, cycles), output_wave(time, vdd, toggles), rail


def test_latency_judges_every_decision():
    vdd = 1.2
    time, clock, output, rail = alternating(11, vdd)
    found, evaluations, missing, wrong = judged_decisions(time, clock, output, rail, vdd, PERIOD)
    assert (evaluations, missing, wrong) == (10, 0, 0)
    assert found == pytest.approx([0.7e-9] * 10, abs=1e-13)


def test_latency_fails_on_one_missing_decision(tmp_path):
    vdd = 1.2
    time, clock, output, rail = alternating(11, vdd, skip=(6,))
    found, evaluations, missing, wrong = judged_decisions(time, clock, output, rail, vdd, PERIOD)
    assert (evaluations, missing, wrong) == (10, 1, 0)
    path = write_table(tmp_path / "missing.txt", ["time", "v(clk)", "v(trip)", "v(railsrc0)"],
                       [time, clock, output, rail])
    done = run_module("measure.latency", path, "--clock", "v(clk)", "--output", "v(trip)",
                      "--rail", "v(railsrc0)", "--vdd", vdd, "--start", PERIOD, "--expect", 10)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "9 of 10 decisions found: 1 missing, 0 wrong" in done.stderr


def test_latency_fails_on_one_wrong_decision(tmp_path):
    vdd = 1.2
    time, clock, output, rail = alternating(11, vdd, wrong=(6,))
    found, evaluations, missing, wrong = judged_decisions(time, clock, output, rail, vdd, PERIOD)
    assert (evaluations, missing, wrong) == (10, 0, 1)
    path = write_table(tmp_path / "wrong.txt", ["time", "v(clk)", "v(trip)", "v(railsrc0)"],
                       [time, clock, output, rail])
    done = run_module("measure.latency", path, "--clock", "v(clk)", "--output", "v(trip)",
                      "--rail", "v(railsrc0)", "--vdd", vdd, "--start", PERIOD, "--expect", 10)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "9 of 10 decisions found: 0 missing, 1 wrong" in done.stderr


def test_latency_undecided_output_is_wrong():
    vdd = 1.2
    time, clock, output, rail = alternating(5, vdd)
    # the last decision stops at mid-supply
    last = time >= falling_edges(5)[4] + 0.7e-9
    output[last] = 0.45 * vdd
    _, evaluations, missing, wrong = judged_decisions(time, clock, output, rail, vdd, PERIOD)
    assert (evaluations, missing, wrong) == (4, 0, 1)


def test_latency_needs_a_rail_that_moves():
    vdd = 1.2
    time, clock, output, _ = alternating(5, vdd)
    with pytest.raises(MeasureError):
        judged_decisions(time, clock, output, np.full_like(time, 0.8), vdd, PERIOD)


def test_latency_command_line():
    done = run_module("measure.latency", CASES / "latency_two_decisions.txt", "--clock", "clk_in",
                      "--output", "trip", "--rail", "rail", "--vdd", 1.2, "--start", 0,
                      "--expect", 2)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert float(lines[0].removeprefix("latency_ns = ")) == pytest.approx(0.85, abs=1e-6)
    assert lines[1] == "decisions = 2"
    assert lines[2] == "decisions_expected = 2"


def test_latency_command_line_fails_short_of_decisions():
    done = run_module("measure.latency", CASES / "latency_two_decisions.txt", "--clock", "clk_in",
                      "--output", "trip", "--rail", "rail", "--vdd", 1.2, "--start", 0,
                      "--expect", 3)
    assert done.returncode != 0
    assert done.stdout == ""


# kickback

@pytest.mark.parametrize("low, high", [(-7e-3, 3e-3), (-3e-3, 7e-3)])
def test_kickback_takes_the_largest_magnitude_of_either_sign(low, high):
    time = np.linspace(0, 10e-9, 1001)
    reference = 0.8 + 0.05 * time / 10e-9
    kick = np.where((time > 2e-9) & (time < 3e-9), low, 0) + np.where((time > 6e-9) & (time < 7e-9), high, 0)
    assert peak_kickback(time, reference + kick, reference, 0) == pytest.approx(7e-3, abs=1e-9)


def test_kickback_is_sense_minus_reference_not_sense_swing():
    time = np.linspace(0, 10e-9, 1001)
    reference = 0.7 + 0.1 * time / 10e-9
    assert peak_kickback(time, reference + 2e-3, reference, 0) == pytest.approx(2e-3, abs=1e-9)


def test_kickback_ignores_samples_before_start():
    time = np.linspace(0, 10e-9, 1001)
    sense = np.where(time < 1e-9, 0.5, 0.8)
    sense[600] += 4e-3
    assert peak_kickback(time, sense, np.full_like(time, 0.8), 2e-9) == pytest.approx(4e-3, abs=1e-9)


def test_swing_is_peak_to_peak():
    time = np.linspace(0, 10e-9, 1001)
    values = 0.4 + 12e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert swing(time, values, 0) == pytest.approx(24e-3, rel=1e-3)


def test_swing_labels():
    assert label("v(xdut.xcomp.tail)") == "xdut_xcomp_tail"
    assert label("pa1_source") == "pa1_source"
    with pytest.raises(MeasureError):
        label("v(1)")


def test_kickback_command_line():
    done = run_module("measure.kickback", CASES / "kickback_small.txt", "--sense", "mux_out",
                      "--reference", "rail", "--start", 0, "--swing", "pa1_source")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["kickback_mv"]) == pytest.approx(5.5, abs=1e-6)
    assert float(figures["pa1_source_swing_mv"]) == pytest.approx(15.0, abs=1e-6)


def test_kickback_fails_on_a_missing_swing_column():
    done = run_module("measure.kickback", CASES / "kickback_small.txt", "--sense", "mux_out",
                      "--reference", "rail", "--start", 0, "--swing", "pa1_drain")
    assert done.returncode != 0
    assert done.stdout == ""


# bad input

GOOD = "time v(a) v(b)\n0 0 1\n1e-9 1 0\n2e-9 0 1\n"

BAD = {
    "empty": "",
    "blank": "\n\n",
    "header only": "time v(a) v(b)\n",
    "one row": "time v(a) v(b)\n0 0 1\n",
    "text in a row": "time v(a) v(b)\n0 0 1\n1e-9 x 0\n",
    "short row": "time v(a) v(b)\n0 0 1\n1e-9 1\n",
    "long row": "time v(a) v(b)\n0 0 1\n1e-9 1 0 0\n",
    "not a number": "time v(a) v(b)\n0 0 1\n1e-9 nan 0\n",
    "no time column": "v(a) v(b)\n0 1\n1 0\n2 1\n",
    "time backwards": "time v(a) v(b)\n0 0 1\n2e-9 1 0\n1e-9 0 1\n",
    "binary": "time v(a)\n\x00\xff\x10 1\n",
}


def test_good_table_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    names, data = read_table(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert data.shape == (3, 3)


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_table_fails(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_bytes(BAD[case].encode("latin-1"))
    with pytest.raises(MeasureError):
        read_table(path)
    latency = run_module("measure.latency", path, "--clock", "a", "--output", "b", "--rail", "a",
                         "--vdd", 1, "--start", 0, "--expect", 1)
    kickback = run_module("measure.kickback", path, "--sense", "a", "--reference", "b", "--start", 0)
    for done in (latency, kickback):
        assert done.returncode != 0
        assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    done = run_module("measure.latency", tmp_path / "absent.txt", "--clock", "a", "--output", "b",
                      "--rail", "a", "--vdd", 1, "--start", 0, "--expect", 1)
    assert done.returncode != 0
    assert done.stdout == ""
    done = run_module("measure.kickback", tmp_path / "absent.txt", "--sense", "a", "--reference", "b", "--start", 0)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("clock, output, rail", [("clk_in", "absent", "rail"),
                                                ("absent", "trip", "rail"),
                                                ("clk_in", "trip", "absent")])
def test_missing_latency_column_fails(clock, output, rail):
    done = run_module("measure.latency", CASES / "latency_two_decisions.txt", "--clock", clock,
                      "--output", output, "--rail", rail, "--vdd", 1.2, "--start", 0,
                      "--expect", 1)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("sense, reference", [("mux_out", "absent"), ("absent", "rail")])
def test_missing_kickback_column_fails(sense, reference):
    with pytest.raises(MeasureError):
        measure(CASES / "kickback_small.txt", sense, reference, 0, [])


def test_start_after_the_data_fails():
    with pytest.raises(MeasureError):
        measure(CASES / "kickback_small.txt", "mux_out", "rail", 1e-6, [])
    with pytest.raises(MeasureError):
        worst_latency(CASES / "latency_two_decisions.txt", "clk_in", "trip", "rail", 1.2, 1e-6, 1)


def test_unusable_supply_fails():
    with pytest.raises(MeasureError):
        worst_latency(CASES / "latency_two_decisions.txt", "clk_in", "trip", "rail", 0, 0, 1)
