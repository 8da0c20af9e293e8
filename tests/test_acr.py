import numpy as np
import pytest

from measure import MeasureError
from measure.acr import main, reuse_gain

PERIOD = 5e-9
EDGE = 50e-12
STEP = 5e-12
VDD = 1.2
CYCLES = 6


def clock_wave(time):
    wave = np.zeros_like(time)
    for cycle in range(CYCLES):
        start = cycle * PERIOD
        wave += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - PERIOD / 2) / EDGE, 0, 1)
    return VDD * wave


def output_wave(time, delays):
    """Output that toggles delays[n] after the falling clock edge of cycle n (at half supply)."""
    level = np.zeros_like(time)
    state = 0.0
    for cycle, delay in enumerate(delays):
        toggle = cycle * PERIOD + PERIOD / 2 + EDGE / 2 + delay - EDGE / 2
        level += (1 - 2 * state) * np.clip((time - toggle) / EDGE, 0, 1)
        state = 1 - state
    return VDD * level


def input_wave(time, first_below=True):
    """Input 5 mV either side of 0.8 V, stepping in each reset phase so every decision flips."""
    cycle = np.floor(time / PERIOD)
    below = (cycle % 2 == 0) == first_below
    return np.where(below, 0.795, 0.805)


def write(tmp_path, working, held, names=("time", "v(clk)", "v(srcp)", "v(on)", "v(off)"),
          first_below=True):
    time = np.arange(0, CYCLES * PERIOD, STEP)
    rows = np.column_stack([time, clock_wave(time), input_wave(time, first_below),
                            output_wave(time, working), output_wave(time, held)])
    path = tmp_path / "acr.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_gain_is_held_minus_working_worst(tmp_path):
    working = [0.50e-9, 0.55e-9, 0.52e-9, 0.51e-9, 0.53e-9, 0.50e-9]
    held = [0.58e-9, 0.61e-9, 0.65e-9, 0.60e-9, 0.59e-9, 0.62e-9]
    path = write(tmp_path, working, held)
    fast, slow, gain = reuse_gain(path, "clk", "srcp", "on", "off", VDD, 0, 6)
    assert fast == pytest.approx(0.55e-9, abs=2e-12)
    assert slow == pytest.approx(0.65e-9, abs=2e-12)
    assert gain == pytest.approx(0.10e-9, abs=3e-12)


def test_reuse_that_slows_gives_a_negative_gain(tmp_path):
    path = write(tmp_path, [0.65e-9] * CYCLES, [0.55e-9] * CYCLES)
    assert reuse_gain(path, "clk", "srcp", "on", "off", VDD, 0, 6)[2] == pytest.approx(-0.10e-9, abs=3e-12)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, [0.5e-9] * CYCLES, [0.6e-9] * CYCLES)
    with pytest.raises(MeasureError):
        reuse_gain(path, "clk", "srcp", "on", "held", VDD, 0, 6)


def test_too_few_decisions_fail(tmp_path, capsys):
    path = write(tmp_path, [0.5e-9] * CYCLES, [0.6e-9] * CYCLES)
    arguments = [str(path), "--clock", "v(clk)", "--input", "v(srcp)", "--working", "v(on)", "--held", "v(off)",
                 "--vdd", str(VDD), "--start", "0"]
    assert main(arguments + ["--expect", "6"]) == 0
    assert "reuse_gain_ps = 100" in capsys.readouterr().out
    assert main(arguments + ["--expect", "7"]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "acr.txt"
    path.write_text("time v(clk) v(srcp) v(on) v(off)\n0 1.2 0.8 0 0\n1e-9 x 0.8 0 0\n")
    with pytest.raises(MeasureError):
        reuse_gain(path, "clk", "srcp", "on", "off", VDD, 0, 1)


def test_wrong_decisions_fail(tmp_path):
    # the input starts above inn, so an output that rises first is wrong every cycle
    path = write(tmp_path, [0.5e-9] * CYCLES, [0.6e-9] * CYCLES, first_below=False)
    with pytest.raises(MeasureError, match="wrong"):
        reuse_gain(path, "clk", "srcp", "on", "off", VDD, 0, 6)


def test_missing_decision_fails(tmp_path):
    # the held copy makes no decision in the last cycle, and so ends on the wrong side
    time = np.arange(0, CYCLES * PERIOD, STEP)
    held = output_wave(time, [0.6e-9] * (CYCLES - 1))
    rows = np.column_stack([time, clock_wave(time), input_wave(time), output_wave(time, [0.5e-9] * CYCLES), held])
    path = tmp_path / "acr.txt"
    path.write_text("time v(clk) v(srcp) v(on) v(off)\n"
                    + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="missing"):
        reuse_gain(path, "clk", "srcp", "on", "off", VDD, 0, 6)
