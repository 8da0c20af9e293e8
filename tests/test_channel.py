import numpy as np
import pytest

from measure import MeasureError, channel

PERIOD = 5e-9
VDD = 1.2
THRESHOLD = 0.90
RAILS = (0.50, 1.0, 1.0, 0.92)
LAUNCH = 0.2e-9


def clock_wave(time):
    return np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)


def level_after(time, changes, start):
    """Logic level that takes each (edge, level) in turn LAUNCH after that rising edge."""
    wave = np.full_like(time, start)
    for edge, level in changes:
        wave[time >= edge * PERIOD + LAUNCH] = level
    return wave


def sequence(time, first=(8, 9, 10), second=(26, 27, 28)):
    """en and sel for a change from channel 0 to 3 and back."""
    enable = level_after(time, [(first[0], 0), (first[2], VDD), (second[0], 0),
                                (second[2], VDD)], VDD)
    select = level_after(time, [(first[1], VDD), (second[1], 0)], 0.0)
    return enable, [select, select.copy()]


def trip_wave(time, below, delay=1e-9):
    """trip follows below[n] from delay after the falling edge of cycle n."""
    trip = np.zeros_like(time)
    for n, value in enumerate(below):
        trip[time >= PERIOD / 2 + n * PERIOD + delay] = value
    return trip


def right_decisions(cycles):
    # channel 0 (below) until the evaluation after edge 10, channel 3 (healthy) until edge 28
    return [VDD if (n < 10 or n >= 28) else 0.0 for n in range(cycles)]


@pytest.fixture
def time():
    return np.arange(0, 46 * PERIOD, 10e-12)


def run(time, decisions, **changes):
    enable, select = sequence(time, **changes)
    rails = [np.full_like(time, value) for value in RAILS]
    return channel.changes(time, clock_wave(time), enable, select, rails,
                           trip_wave(time, decisions), THRESHOLD, VDD)


def test_right_monitor_has_no_wrong_capture(time):
    found = run(time, right_decisions(46))
    assert [(item[1], item[2], item[3]) for item in found] == [(3, 0, 0), (0, 0, 0)]
    assert found[0][0] == pytest.approx(10 * PERIOD, abs=20e-12)
    assert found[1][0] == pytest.approx(28 * PERIOD, abs=20e-12)
    assert found[0][4] == 16
    assert found[1][4] == 17


@pytest.mark.parametrize("wrong, leading, total", [
    ((10, 11, 15, 28), [2, 1], [3, 1]),
    ((10, 28, 29, 30, 35), [1, 3], [1, 4]),
])
def test_wrong_captures_belong_to_their_own_change(time, wrong, leading, total):
    decisions = right_decisions(46)
    for n in wrong:
        decisions[n] = VDD - decisions[n]
    found = run(time, decisions)
    assert [item[2] for item in found] == leading
    assert [item[3] for item in found] == total


def test_capture_on_the_third_edge_is_not_counted(time):
    # The evaluation before the third edge ran with en low, so it may read anything.
    decisions = right_decisions(46)
    decisions[9] = 0.0
    decisions[27] = VDD
    assert [item[3] for item in run(time, decisions)] == [0, 0]


def test_undecided_capture_is_wrong(time):
    decisions = right_decisions(46)
    decisions[10] = VDD / 2
    assert [item[2] for item in run(time, decisions)] == [1, 0]


def test_late_decision_misses_its_capture(time):
    enable, select = sequence(time)
    rails = [np.full_like(time, value) for value in RAILS]
    decisions = right_decisions(46)
    late = trip_wave(time, decisions, delay=2.6e-9)
    found = channel.changes(time, clock_wave(time), enable, select, rails, late, THRESHOLD, VDD)
    assert [(item[2], item[3]) for item in found] == [(1, 1), (1, 1)]
    with pytest.raises(MeasureError):
        channel.changes(time, clock_wave(time), enable, select, rails, np.zeros_like(time),
                        THRESHOLD, VDD)


def test_select_bits_are_least_significant_first(time):
    low = np.zeros_like(time)
    high = np.full_like(time, VDD)
    assert channel.selected(time, [high, low], 1e-9, VDD) == 1
    assert channel.selected(time, [low, high], 1e-9, VDD) == 2


def test_rails_must_match_the_select_bits(time):
    enable, select = sequence(time)
    rails = [np.full_like(time, value) for value in RAILS[:3]]
    with pytest.raises(MeasureError):
        channel.changes(time, clock_wave(time), enable, select, rails,
                        trip_wave(time, right_decisions(46)), THRESHOLD, VDD)


def write_table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def arguments(table, changes=2, expect=12):
    args = [str(table), "--clock", "v(clk)", "--trip", "v(trip)", "--enable", "v(en)",
            "--select", "v(sel0)", "--select", "v(sel1)", "--threshold", "v(probe_vth)",
            "--vdd", "1.2", "--changes", str(changes), "--expect", str(expect)]
    for n in range(4):
        args += ["--rail", f"v(railsrc{n})"]
    return args


def test_command_line(tmp_path, time, capsys):
    enable, select = sequence(time)
    decisions = right_decisions(46)
    decisions[10] = 0.0 if decisions[10] else VDD
    columns = {"v(clk)": clock_wave(time), "v(trip)": trip_wave(time, decisions),
               "v(en)": enable, "v(sel0)": select[0], "v(sel1)": select[1],
               "v(probe_vth)": np.full_like(time, THRESHOLD)}
    for n, value in enumerate(RAILS):
        columns[f"v(railsrc{n})"] = np.full_like(time, value)
    table = tmp_path / "channel.txt"
    write_table(table, time[::5], {name: wave[::5] for name, wave in columns.items()})
    assert channel.main(arguments(table)) == 0
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if " = " in line]
    assert figures == ["channel_change_wrong_captures = 1",
                       "channel_change_all_wrong_captures = 1",
                       "channel_change_wrong_captures = 0",
                       "channel_change_all_wrong_captures = 0"]
    assert channel.main(arguments(table, changes=3)) == 1
    assert channel.main(arguments(table, expect=20)) == 1


def test_bad_inputs_fail(tmp_path, capsys):
    assert channel.main(arguments(tmp_path / "absent.txt")) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk) v(trip)\n0 1.2 x\n1e-9 0 0\n")
    assert channel.main(arguments(garbled)) == 1
    assert "channel_change" not in capsys.readouterr().out
