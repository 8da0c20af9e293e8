import math

import numpy as np
import pytest

from measure import MeasureError, settle

PERIOD = 5e-9
VDD = 1.08
BAND = 0.5e-3


def clock_wave(time):
    return np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)


def approach(time, start, begin, target, tau):
    """begin until start, then an exponential approach to target."""
    elapsed = np.clip(time - start, 0, None)
    return target + (begin - target) * np.exp(-elapsed / tau)


def first_sample_after(seconds, start):
    """Falling clock edge (at half supply) at or after start + seconds."""
    edge = PERIOD / 2
    count = math.ceil((start + seconds - edge) / PERIOD)
    return edge + count * PERIOD - start


@pytest.fixture
def time():
    return np.arange(0, 2.4e-6, 20e-12)


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
@pytest.mark.parametrize("begin, target", [(0.0, 0.65), (0.96, 0.65), (0.65, 0.96)])
def test_exponential_settling(time, tau, begin, target):
    start = 52.2e-9
    signal = approach(time, start, begin, target, tau)
    seconds = settle.settling(time, signal, clock_wave(time), target, BAND, start, VDD, 20)
    exact = tau * math.log(abs(begin - target) / BAND)
    assert seconds == pytest.approx(first_sample_after(exact, start), abs=20e-12)


def test_kicks_in_reset_are_not_sampled(time):
    signal = approach(time, 0.0, 0.0, 0.65, 150e-9)
    kicked = signal + np.where(np.mod(time, PERIOD) < 1e-9, 3e-3, 0.0)
    clean = settle.settling(time, signal, clock_wave(time), 0.65, BAND, 0.0, VDD, 20)
    assert settle.settling(time, kicked, clock_wave(time), 0.65, BAND, 0.0, VDD, 20) == clean


def test_late_excursion_restarts_the_settling(time):
    signal = approach(time, 0.0, 0.0, 0.65, 100e-9)
    signal[(time > 1.5e-6) & (time < 1.6e-6)] += 1e-3
    seconds = settle.settling(time, signal, clock_wave(time), 0.65, BAND, 0.0, VDD, 20)
    assert 1.6e-6 <= seconds < 1.6e-6 + PERIOD


def test_unsettled_record_fails(time):
    signal = approach(time, 0.0, 0.0, 0.65, 400e-9)
    with pytest.raises(MeasureError):
        settle.settling(time, signal, clock_wave(time), 0.65, BAND, 0.0, VDD, 20)
    barely = approach(time, 0.0, 0.0, 0.65, 320e-9)
    with pytest.raises(MeasureError):
        settle.settling(time, barely, clock_wave(time), 0.65, BAND, 0.0, VDD, 100)


def test_target_is_the_settled_sample_not_the_mean(time):
    # The settled node dips after each rising edge and sits 0.3 mV low at each evaluation start.
    grid = time[time < 60e-9]
    phase = np.mod(grid, PERIOD)
    steady = 0.65 + np.where(phase < 1e-9, 1e-3, -0.3e-3)
    value = settle.steady_value(grid, steady, clock_wave(grid), BAND, VDD)
    assert value == pytest.approx(0.6497, abs=1e-6)
    drifting = steady + 0.4 * BAND * grid / grid[-1] * 4
    with pytest.raises(MeasureError):
        settle.steady_value(grid, drifting, clock_wave(grid), BAND, VDD)
    with pytest.raises(MeasureError):
        settle.steady_value(grid[grid < 12e-9], steady[grid < 12e-9],
                            clock_wave(grid[grid < 12e-9]), BAND, VDD)


def write_table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def arguments(table, steady):
    return [str(table), "--signal", "v(ref)", "--clock", "v(clk_src)", "--steady", str(steady),
            "--start", "v(probe_start)", "--band", "0.5e-3", "--vdd", "1.08", "--hold", "20"]


def write_steady(path, level):
    grid = np.arange(0, 30e-9, 20e-12)
    write_table(path, grid, {"v(ref)": np.full_like(grid, level),
                             "v(clk_src)": clock_wave(grid + 1e-12)})
    return path


def test_command_line(tmp_path, time, capsys):
    start = 52.2e-9
    grid = time[::10]
    table = tmp_path / "settle.txt"
    write_table(table, grid, {
        "v(ref)": approach(grid, start, 0.96, 0.65, 200e-9),
        "v(clk_src)": clock_wave(grid + 1e-12),
        "v(probe_start)": np.full_like(grid, start),
    })
    steady = write_steady(tmp_path / "steady.txt", 0.65)
    assert settle.main(arguments(table, steady)) == 0
    out = capsys.readouterr().out
    assert "settled_value_v = 0.650000" in out
    value = float(out.split("settle_ns = ")[1])
    assert value == pytest.approx(200 * math.log(0.31 / BAND), abs=5.5)
    assert settle.main(arguments(table, steady)[:-1] + ["400"]) == 1
    # A target 0.2 mV lower leaves the fall from above 0.3 mV of the band.
    lower = write_steady(tmp_path / "lower.txt", 0.6498)
    assert settle.main(arguments(table, lower)) == 0
    value = float(capsys.readouterr().out.split("settle_ns = ")[1])
    assert value == pytest.approx(200 * math.log(0.31 / 0.3e-3), abs=5.5)


def test_bad_inputs_fail(tmp_path, capsys):
    steady = write_steady(tmp_path / "steady.txt", 0.65)
    assert settle.main(arguments(tmp_path / "absent.txt", steady)) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref) v(clk_src) v(probe_start)\n0 0.1 1.08 x\n"
                       "1e-9 0.1 1.08 0\n")
    assert settle.main(arguments(garbled, steady)) == 1
    missing = tmp_path / "missing.txt"
    missing.write_text("time v(ref) v(clk_src)\n0 0.1 1.08\n1e-9 0.1 1.08\n2e-9 0.1 0\n")
    assert settle.main(arguments(missing, steady)) == 1
    assert settle.main(arguments(missing, tmp_path / "absent.txt")) == 1
    assert "settle_ns" not in capsys.readouterr().out
