import pathlib

import numpy as np
import pytest

from measure import MeasureError, faults

PERIOD = 5e-9
VDD = 1.2
THRESHOLD = 0.8


def clock_wave(time):
    # high (reset) in the first half of each period, falling edges at 2.5 ns + n 5 ns
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def trip_from_decisions(time, decisions, delay=1e-9):
    """Trip goes to decisions[n] at delay after the falling edge of cycle n."""
    trip = np.zeros_like(time)
    for n, below in enumerate(decisions):
        start = PERIOD / 2 + n * PERIOD + delay
        trip[time >= start] = VDD if below else 0.0
    return trip


def rail_steps(time, levels):
    """Rail changes to levels[n] at the rising edge of cycle n (n 5 ns)."""
    rail = np.full_like(time, levels[0])
    for n, level in enumerate(levels):
        rail[time >= n * PERIOD] = level
    return rail


@pytest.fixture
def time():
    return np.arange(0, 40 * PERIOD, 10e-12)


def test_correct_monitor_has_no_fault(time):
    levels = [0.85] * 10 + [0.78] * 10 + [0.85] * 20
    below = [level < THRESHOLD for level in levels]
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    trip_from_decisions(time, below), THRESHOLD, VDD)
    assert count == 0
    assert judged == 39


def test_missed_droop_cycles_are_counted(time):
    levels = [0.85] * 10 + [0.78] * 10 + [0.85] * 20
    below = [level < THRESHOLD for level in levels]
    below[10] = False
    below[11] = False
    count, _, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                               trip_from_decisions(time, below), THRESHOLD, VDD)
    assert count == 2


def test_inverted_trip_faults_every_judged_decision(time):
    levels = [0.85] * 10 + [0.78] * 10 + [0.85] * 20
    above = [level >= THRESHOLD for level in levels]
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    trip_from_decisions(time, above), THRESHOLD, VDD)
    assert count == judged == 39


def test_capture_is_on_the_rising_edge(time):
    # The output settles 2 ns into evaluation: a falling-edge capture would read the last cycle.
    levels = [0.78, 0.85] * 20
    below = [level < THRESHOLD for level in levels]
    count, _, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                               trip_from_decisions(time, below, delay=2e-9), THRESHOLD, VDD)
    assert count == 0
    late = trip_from_decisions(time, below, delay=2.6e-9)
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    late, THRESHOLD, VDD)
    assert count == judged


def test_rail_near_threshold_is_not_judged(time):
    levels = [0.805, 0.795] * 20
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    np.zeros_like(time), THRESHOLD, VDD)
    assert (count, judged) == (0, 0)
    levels = [0.815, 0.785] * 20
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    np.zeros_like(time), THRESHOLD, VDD)
    assert judged == 39
    assert count == 19


def test_lookback_before_evaluation(time):
    # A droop that starts 0.3 ns before the evaluation is not judged; one 0.7 ns before is.
    for lead, judged_below in ((0.3e-9, False), (0.7e-9, True)):
        edge = PERIOD / 2 + 10 * PERIOD
        rail = np.where((time >= edge - lead) & (time < edge + 1e-9), 0.78, 0.85)
        trip = np.zeros_like(time)
        count, _, details = faults.judge(time, rail, clock_wave(time), trip, THRESHOLD, VDD)
        assert (count == 1) == judged_below
        if judged_below:
            assert details[0][2] is True
            assert details[0][0] == pytest.approx(edge, abs=20e-12)


def test_metastable_output_is_a_fault(time):
    levels = [0.85] * 40
    trip = np.full_like(time, VDD / 2)
    count, judged, _ = faults.judge(time, rail_steps(time, levels), clock_wave(time),
                                    trip, THRESHOLD, VDD)
    assert count == judged == 39


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_command_line(tmp_path, time, capsys):
    levels = [0.85] * 10 + [0.78] * 10 + [0.85] * 20
    below = [level < THRESHOLD for level in levels]
    table = tmp_path / "monitor.txt"
    write_table(table, time[::10], {
        "v(stim)": rail_steps(time, levels)[::10],
        "v(clk)": clock_wave(time)[::10],
        "v(trip)": trip_from_decisions(time, below)[::10],
        "v(probe_vth)": np.full(time[::10].shape, THRESHOLD),
    })
    args = [str(table), "--rail", "v(stim)", "--clock", "v(clk)", "--trip", "v(trip)",
            "--threshold", "v(probe_vth)", "--vdd", "1.2", "--expect", "30"]
    assert faults.main(args) == 0
    out = capsys.readouterr().out
    assert "trip_faults = 0" in out
    assert faults.main(args[:-1] + ["50"]) == 1


def test_bad_inputs_fail(tmp_path, capsys):
    args = ["--rail", "v(stim)", "--clock", "v(clk)", "--trip", "v(trip)",
            "--threshold", "0.8", "--vdd", "1.2", "--expect", "1"]
    assert faults.main([str(tmp_path / "absent.txt")] + args) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(stim) v(clk) v(trip)\n0 0.8 x 0\n")
    assert faults.main([str(garbled)] + args) == 1
    short = tmp_path / "short.txt"
    short.write_text("time v(stim) v(clk)\n0 0.8 1.2\n1e-9 0.8 0\n")
    assert faults.main([str(short)] + args) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert faults.main([str(empty)] + args) == 1
    assert "trip_faults" not in capsys.readouterr().out


# judging after the supply has settled

def supply_ramp(time, rise=100e-9):
    return VDD * np.clip(time / rise, 0, 1)


def test_supply_settles_at_one_percent(time):
    ramp = supply_ramp(time)
    assert faults.settled(time, ramp, VDD, 0.01) == pytest.approx(99e-9, abs=20e-12)
    assert faults.settled(time, ramp, VDD, 0.10) == pytest.approx(90e-9, abs=20e-12)
    low = 0.98 * ramp
    with pytest.raises(MeasureError):
        faults.settled(time, low, VDD, 0.01)


def test_captures_before_the_start_are_not_judged(time):
    levels = [0.85] * 40
    # Decisions 0 to 18 are wrong, and decision n is captured on the edge at (n + 1) 5 ns.
    below = [True] * 19 + [False] * 21
    trip = trip_from_decisions(time, below)
    rail = rail_steps(time, levels)
    count, judged, _ = faults.judge(time, rail, clock_wave(time), trip, THRESHOLD, VDD)
    assert (count, judged) == (19, 39)
    count, judged, _ = faults.judge(time, rail, clock_wave(time), trip, THRESHOLD, VDD,
                                    start=99e-9)
    assert (count, judged) == (0, 20)
    count, judged, _ = faults.judge(time, rail, clock_wave(time), trip, THRESHOLD, VDD,
                                    start=81e-9)
    assert (count, judged) == (3, 23)


def test_command_line_with_supply(tmp_path, time, capsys):
    levels = [0.85] * 40
    below = [True] * 19 + [False] * 21
    table = tmp_path / "powerup.txt"
    write_table(table, time[::10], {
        "v(stim)": rail_steps(time, levels)[::10],
        "v(clk)": clock_wave(time)[::10],
        "v(trip)": trip_from_decisions(time, below)[::10],
        "v(probe_vth)": np.full(time[::10].shape, THRESHOLD),
        "v(vdd)": supply_ramp(time)[::10],
    })
    args = [str(table), "--rail", "v(stim)", "--clock", "v(clk)", "--trip", "v(trip)",
            "--threshold", "v(probe_vth)", "--vdd", "1.2", "--expect", "15",
            "--supply", "v(vdd)"]
    assert faults.main(args) == 0
    out = capsys.readouterr().out
    assert "trip_faults = 0" in out
    assert "supply_settled_ns = 99." in out
    assert faults.main(args[:-2]) == 0
    assert "trip_faults = 19" in capsys.readouterr().out
    assert faults.main(args[:-1] + ["v(stim)"]) == 1


def test_lookback_sets_which_evaluations_are_judged():
    # The rail drops 1.0 ns before the evaluation of cycle 10 starts: a 0.5 ns lookback
    # judges that evaluation, a 1.5 ns lookback waits for the next one.
    time = np.arange(0, 20 * PERIOD, 10e-12)
    drop = 10 * PERIOD + PERIOD / 2 - 1.0e-9
    rail = np.where(time >= drop, 0.75, 0.85)
    missed_first = [False] * 11 + [True] * 9
    short = faults.judge(time, rail, clock_wave(time), trip_from_decisions(time, missed_first),
                         THRESHOLD, VDD, lookback=0.5e-9)
    long = faults.judge(time, rail, clock_wave(time), trip_from_decisions(time, missed_first),
                        THRESHOLD, VDD, lookback=1.5e-9)
    assert short[0] == 1
    assert long[0] == 0
    assert short[1] == long[1] + 1


def test_lookback_must_be_positive(tmp_path):
    table = tmp_path / "wave.txt"
    table.write_text("time v(rail) v(clk) v(trip)\n0 0.8 1.2 0\n1e-9 0.8 0 0\n2e-9 0.8 1.2 0\n")
    with pytest.raises(SystemExit):
        faults.main([str(table), "--rail", "v(rail)", "--clock", "v(clk)", "--trip", "v(trip)",
                     "--threshold", "0.8", "--vdd", "1.2", "--expect", "0", "--lookback", "0"])


# the logic's reset mask after the supply has settled

def test_mask_skips_that_many_captures(time):
    settle = faults.settled(time, supply_ramp(time), VDD, 0.01)
    # edges at n 5 ns, so the first at or after 99 ns is at 100 ns
    assert faults.unmasked(time, clock_wave(time), VDD, settle, 0) == pytest.approx(100e-9, abs=20e-12)
    assert faults.unmasked(time, clock_wave(time), VDD, settle, 3) == pytest.approx(115e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        faults.unmasked(time, clock_wave(time), VDD, settle, 60)
    with pytest.raises(MeasureError):
        faults.unmasked(time, clock_wave(time), VDD, settle, 2.5)


def test_mask_read_from_the_rtl(tmp_path):
    rtl = tmp_path / "block.sv"
    rtl.write_text("module block #(\n    parameter int SHORT = 2,\n    parameter int RESET_MASK     = 640\n) ();\n")
    assert faults.rtl_parameter(rtl, "RESET_MASK") == 640
    assert faults.rtl_parameter(rtl, "SHORT") == 2
    assert faults.mask_count(f"{rtl}:RESET_MASK", [], None) == 640
    for name in ("MASK", "LONG"):
        with pytest.raises(MeasureError):
            faults.rtl_parameter(rtl, name)
    with pytest.raises(MeasureError):
        faults.rtl_parameter(tmp_path / "absent.sv", "RESET_MASK")


def test_mask_of_the_project_rtl_is_found():
    root = pathlib.Path(__file__).resolve().parent.parent
    assert faults.rtl_parameter(root / "rtl" / "droop_ctrl.sv", "RESET_MASK") > 0


def test_command_line_with_mask(tmp_path, time, capsys):
    # Decisions 0 to 21 are wrong, captured on edges up to 110 ns: a mask of 3 captures
    # after the supply settles at 99 ns skips exactly those after it.
    levels = [0.85] * 40
    below = [True] * 22 + [False] * 18
    table = tmp_path / "powerup.txt"
    write_table(table, time[::10], {
        "v(stim)": rail_steps(time, levels)[::10],
        "v(clk)": clock_wave(time)[::10],
        "v(trip)": trip_from_decisions(time, below)[::10],
        "v(vdd)": supply_ramp(time)[::10],
    })
    args = [str(table), "--rail", "v(stim)", "--clock", "v(clk)", "--trip", "v(trip)",
            "--threshold", "0.8", "--vdd", "1.2", "--expect", "10", "--supply", "v(vdd)"]
    assert faults.main(args + ["--mask", "3"]) == 0
    out = capsys.readouterr().out
    assert "first_judged_ns = 115.0" in out
    assert "trip_faults = 0" in out
    assert faults.main(args + ["--mask", "2"]) == 0
    assert "trip_faults = 1" in capsys.readouterr().out
    assert faults.main(args + ["--mask", "100"]) == 1
    no_supply = args[:-2] + ["--mask", "3"]
    assert faults.main(no_supply) == 1


# captures taken while the reference still settles

def reference_wave(time, settle_at, step=0.02):
    """A reference 20 mV high that drops into its final value at settle_at."""
    return np.where(time < settle_at, THRESHOLD + step, THRESHOLD)


def test_reference_settles_at_the_first_evaluation_inside_the_band(time):
    # evaluations start at 2.5 ns + n 5 ns; the reference lands at 50 ns, so the one at 52.5 ns
    settled_at = faults.reference_settled(time, reference_wave(time, 50e-9), clock_wave(time), VDD, final=8)
    assert settled_at == pytest.approx(52.5e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        faults.reference_settled(time, THRESHOLD + 1e-3 * time / time[-1] * 40, clock_wave(time), VDD, final=8)
    with pytest.raises(MeasureError):
        faults.reference_settled(time, reference_wave(time, 50e-9), clock_wave(time), VDD, final=30)


def test_unsettled_counts_captures_whose_evaluation_began_early(time):
    # captures at 100, 105, ... ns belong to evaluations from 97.5 ns on
    assert faults.unsettled(time, clock_wave(time), VDD, 100e-9, 112.5e-9) == 3
    assert faults.unsettled(time, clock_wave(time), VDD, 115e-9, 112.5e-9) == 0
    assert faults.unsettled(time, clock_wave(time), VDD, 100e-9, 50e-9) == 0


def test_command_line_with_reference(tmp_path, time, capsys):
    levels = [0.85] * 40
    table = tmp_path / "powerup.txt"
    write_table(table, time[::10], {
        "v(stim)": rail_steps(time, levels)[::10],
        "v(clk)": clock_wave(time)[::10],
        "v(trip)": trip_from_decisions(time, [False] * 40)[::10],
        "v(vdd)": supply_ramp(time)[::10],
        "v(ref)": reference_wave(time, 120e-9)[::10],
    })
    args = [str(table), "--rail", "v(stim)", "--clock", "v(clk)", "--trip", "v(trip)",
            "--threshold", "0.8", "--vdd", "1.2", "--expect", "10", "--supply", "v(vdd)",
            "--reference", "v(ref)"]
    # the supply settles at 99 ns; the reference is in its band from the evaluation at 122.5 ns
    assert faults.main(args + ["--mask", "2"]) == 0
    out = capsys.readouterr().out
    assert "reference_settled_ns = 122.5" in out
    assert "trip_faults = 0" in out
    assert "unsettled_captures = 3" in out
    assert faults.main(args + ["--mask", "5"]) == 0
    assert "unsettled_captures = 0" in capsys.readouterr().out
    assert faults.main(args) == 1
    assert faults.main(args[:-1] + ["v(absent)", "--mask", "2"]) == 1
