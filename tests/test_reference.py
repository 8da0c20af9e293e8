import numpy as np
import pytest

from measure import MeasureError, reference

PERIOD = 5e-9
VDD = 1.2
TAP = 0.8
WINDOW = (20e-9, 50e-9)


def clock_wave(time):
    # high (reset) in the first half of each period, falling edges at 2.5 ns + n 5 ns
    return np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)


def deep_droop(time):
    # 0.9 V, 1 ns fall to 0.5 V at 60 ns, 1 ns return to 0.811 V ending at 101 ns
    return np.interp(time, [0, 60e-9, 61e-9, 100e-9, 101e-9, 1], [0.9, 0.9, 0.5, 0.5, 0.811, 0.811])


def kick(time, at, size, decay=10e-9):
    return np.where(time >= at, size * np.exp(-(time - at) / decay), 0.0)


def pulse(time, at, size):
    return np.where((time >= at) & (time < at + 3e-9), size, 0.0)


@pytest.fixture
def time():
    return np.arange(0, 130e-9, 10e-12)


def write(path, time, rail, clock, ref):
    lines = ["time v(stim) v(clk) v(xdut.ref)"]
    lines += [f"{t:.6e} {r:.6e} {c:.6e} {v:.8e}" for t, r, c, v in zip(time, rail, clock, ref)]
    path.write_text("\n".join(lines) + "\n")


def test_overshoot_after_return_is_read_at_the_next_evaluation(time):
    ref = TAP + kick(time, 101e-9, 4e-3)
    settled, judged = reference.errors(time, deep_droop(time), ref, clock_wave(time), VDD, WINDOW)
    assert settled == pytest.approx(TAP, abs=1e-9)
    assert [round(stop * 1e9, 2) for stop, _, _ in judged] == [61.0, 101.0]
    stop, start, error = judged[1]
    assert start == pytest.approx(102.5e-9, abs=20e-12)
    assert error == pytest.approx(4e-3 * np.exp(-0.15), abs=0.05e-3)


def test_dip_after_fall_has_its_sign(time):
    ref = TAP + kick(time, 61e-9, -3e-3)
    _, judged = reference.errors(time, deep_droop(time), ref, clock_wave(time), VDD, WINDOW)
    # the first evaluation after the fall starts at 62.5 ns
    assert judged[0][2] == pytest.approx(-3e-3 * np.exp(-0.15), abs=0.05e-3)


@pytest.mark.parametrize("dip, overshoot, worst", [(-3e-3, 2e-3, 3e-3), (-2e-3, 3e-3, 3e-3)])
def test_worst_move_is_printed_in_either_order(tmp_path, capsys, time, dip, overshoot, worst):
    ref = TAP + pulse(time, 61e-9, dip) + pulse(time, 101e-9, overshoot)
    path = tmp_path / "droop.txt"
    write(path, time, deep_droop(time), clock_wave(time), ref)
    status = reference.main([str(path), "--reference", "v(xdut.ref)", "--rail", "v(stim)",
                             "--clock", "v(clk)", "--vdd", str(VDD), "--settled", "20e-9:50e-9",
                             "--expect", "2"])
    assert status == 0
    printed = capsys.readouterr().out
    assert f"reference_error_mv = {worst * 1e3:.3f}" in printed
    assert "moves_judged = 2" in printed


def test_steady_offset_is_not_an_error(time):
    ref = np.full_like(time, TAP + 0.3e-3)
    _, judged = reference.errors(time, deep_droop(time), ref, clock_wave(time), VDD, WINDOW)
    assert max(abs(error) for _, _, error in judged) < 1e-9


def test_move_cut_short_by_the_next_is_not_judged(time):
    # the rail turns back 0.2 ns after the fall ends, before any evaluation starts
    rail = np.interp(time, [0, 60e-9, 61e-9, 61.2e-9, 62e-9, 1], [0.9, 0.9, 0.5, 0.5, 0.9, 0.9])
    _, judged = reference.errors(time, rail, np.full_like(time, TAP), clock_wave(time), VDD,
                                 WINDOW)
    assert len(judged) == 1


def test_small_wander_is_not_a_move(time):
    rail = 0.9 + 2e-3 * np.sin(time / 7e-9)
    assert reference.moves(time, rail) == []


def test_too_few_moves_fail(tmp_path, time):
    path = tmp_path / "droop.txt"
    write(path, time, deep_droop(time), clock_wave(time), np.full_like(time, TAP))
    assert reference.main([str(path), "--reference", "v(xdut.ref)", "--rail", "v(stim)",
                           "--clock", "v(clk)", "--vdd", str(VDD), "--settled", "20e-9:50e-9",
                           "--expect", "3"]) == 1


def test_missing_column_fails(tmp_path, time):
    path = tmp_path / "droop.txt"
    write(path, time, deep_droop(time), clock_wave(time), np.full_like(time, TAP))
    assert reference.main([str(path), "--reference", "v(xdut.held)", "--rail", "v(stim)",
                           "--clock", "v(clk)", "--vdd", str(VDD), "--settled", "20e-9:50e-9",
                           "--expect", "1"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "droop.txt"
    path.write_text("time v(stim) v(clk) v(xdut.ref)\n0 0.9 1.2\n1e-9 0.9 1.2 0.8\n")
    assert reference.main([str(path), "--reference", "v(xdut.ref)", "--rail", "v(stim)",
                           "--clock", "v(clk)", "--vdd", str(VDD), "--settled", "0:1e-9",
                           "--expect", "0"]) == 1


def test_window_without_evaluations_fails(time):
    with pytest.raises(MeasureError):
        reference.errors(time, deep_droop(time), np.full_like(time, TAP), clock_wave(time), VDD,
                         (20e-9, 21e-9))


def test_bad_window_fails():
    with pytest.raises(MeasureError):
        reference.parse_window("50e-9:20e-9")
    with pytest.raises(MeasureError):
        reference.parse_window("twenty")
