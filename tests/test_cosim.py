import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, cosim

PERIOD = 5e-9
VDD = 1.2
LAUNCH = 0.2e-9
CYCLES = 40
CASES = Path(__file__).parent / "cases"


def clock_wave(time):
    # high in the first half of each period, rising edges at n 5 ns
    return np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)


def per_cycle(time, values):
    """A logic output that takes values[n] LAUNCH after rising edge n."""
    wave = np.zeros_like(time)
    for n, value in enumerate(values):
        wave[time >= n * PERIOD + LAUNCH] = VDD if value else 0.0
    return wave


def rail_wave(time, levels):
    """Rail at levels[n] from the rising edge of cycle n."""
    rail = np.full_like(time, levels[0])
    for n, level in enumerate(levels):
        rail[time >= n * PERIOD] = level
    return rail


def record(time, valid=None, droop=None, codes=None, levels=None):
    """Channel 0 at 0.86 V drooping to 0.74 V in cycles 15 to 20, code 15 (0.80 V).

    valid[n] and droop[n] are the levels after edge n, so valid[n] says
    whether the capture on edge n + 1 counts and droop[n] is that of edge n.
    """
    if levels is None:
        levels = [0.86] * 15 + [0.74] * 6 + [0.86] * (CYCLES - 21)
    if codes is None:
        codes = [15] * CYCLES
    if valid is None:
        valid = [n >= 6 for n in range(CYCLES)]
    if droop is None:
        # the capture on edge n sees the evaluation that started at n - 0.5 periods
        droop = [n >= 1 and valid[n - 1] and levels[n - 1] < 0.65 + 0.01 * codes[n - 1]
                 for n in range(CYCLES)]
    enable = per_cycle(time, [n >= 2 for n in range(CYCLES)])
    select = [per_cycle(time, [0] * CYCLES), per_cycle(time, [0] * CYCLES)]
    code = [per_cycle(time, [(value >> bit) & 1 for value in codes]) for bit in range(5)]
    rails = [rail_wave(time, levels), np.full_like(time, 1.0), np.full_like(time, 0.55),
             np.full_like(time, 0.74)]
    return dict(clock=clock_wave(time), valid=per_cycle(time, valid),
                droop=per_cycle(time, droop), enable=enable, select=select, code=code,
                rails=rails)


def run(time, **changes):
    return cosim.judge(time, vdd=VDD, **record(time, **changes))


def write(path, time, waves, skip=()):
    columns = {"v(clk)": waves["clock"], "v(valid)": waves["valid"],
               "v(droop)": waves["droop"], "v(en)": waves["enable"],
               "v(sel0)": waves["select"][0], "v(sel1)": waves["select"][1]}
    for bit, wave in enumerate(waves["code"]):
        columns[f"v(code{bit})"] = wave
    for channel, wave in enumerate(waves["rails"]):
        columns[f"v(railsrc{channel})"] = wave
    names = ["time"] + [name for name in columns if name not in skip]
    table = np.column_stack([time] + [columns[name] for name in names[1:]])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.6e")


def arguments(path, expect=20, droops=1):
    names = ["--clock", "v(clk)", "--valid", "v(valid)", "--droop", "v(droop)",
             "--enable", "v(en)", "--select", "v(sel0)", "--select", "v(sel1)"]
    for bit in range(5):
        names += ["--code", f"v(code{bit})"]
    for channel in range(4):
        names += ["--rail", f"v(railsrc{channel})"]
    return [str(path)] + names + ["--vdd", str(VDD), "--expect", str(expect),
                                  "--droops", str(droops)]


@pytest.fixture
def time():
    return np.arange(0, CYCLES * PERIOD, 20e-12)


def test_right_logic_has_no_wrong_capture(time):
    counted, judged, wrong, droops = run(time)
    assert wrong == []
    # captures on edges 7 to 39
    assert counted == CYCLES - 7
    assert judged == counted
    assert [seen for _, seen in droops] == [True]


def test_wrong_droop_value_is_counted(time):
    levels = [0.86] * 15 + [0.74] * 6 + [0.86] * (CYCLES - 21)
    droop = [n >= 7 and levels[n - 1] < 0.8 for n in range(CYCLES)]
    droop[30] = True
    _, _, wrong, droops = run(time, droop=droop)
    assert len(wrong) == 1
    assert wrong[0][0] == pytest.approx(30 * PERIOD, abs=50e-12)
    assert [seen for _, seen in droops] == [True]


def test_masked_capture_is_not_counted(time):
    # the first two captures in the droop are masked and read healthy
    valid = [n >= 6 and n not in (15, 16) for n in range(CYCLES)]
    _, _, wrong, droops = run(time, valid=valid)
    assert wrong == []
    assert [seen for _, seen in droops] == [True]


def test_droop_after_a_masked_capture_is_counted(time):
    valid = [n >= 6 and n != 16 for n in range(CYCLES)]
    levels = [0.86] * 15 + [0.74] * 6 + [0.86] * (CYCLES - 21)
    droop = [n >= 7 and levels[n - 1] < 0.8 for n in range(CYCLES)]
    _, _, wrong, _ = run(time, valid=valid, droop=droop)
    assert len(wrong) == 1
    assert "masked" in wrong[0][1]


def test_missed_droop_is_counted(time, tmp_path, capsys):
    valid = [n >= 6 and not 14 <= n <= 21 for n in range(CYCLES)]
    _, _, wrong, droops = run(time, valid=valid)
    assert wrong == []
    assert [seen for _, seen in droops] == [False]

    path = tmp_path / "missed.txt"
    write(path, time, record(time, valid=valid))
    assert cosim.main(arguments(path)) == 0
    out = capsys.readouterr().out
    assert "droops_missed = 1" in out
    assert "wrong_captures = 1" in out


def test_threshold_follows_the_code_pins(time):
    # 0.74 V is below code 15 (0.80 V) and above code 5 (0.70 V)
    levels = [0.74] * CYCLES
    codes = [15] * 20 + [5] * (CYCLES - 20)
    counted, judged, wrong, droops = run(time, levels=levels, codes=codes)
    assert wrong == []
    assert len(droops) == 1
    assert droops[0][0] == pytest.approx(2.5 * PERIOD, abs=50e-12)

    droop = [n >= 7 for n in range(CYCLES)]
    _, _, wrong, _ = run(time, levels=levels, codes=codes, droop=droop)
    assert len(wrong) == CYCLES - 21


def test_undefined_valid_is_counted(time):
    waves = record(time)
    waves["valid"][(time > 30 * PERIOD) & (time < 31 * PERIOD)] = VDD / 2
    _, _, wrong, _ = cosim.judge(time, vdd=VDD, **waves)
    assert len(wrong) == 1
    assert "undefined" in wrong[0][1]


def test_right_record_prints_figures(time, tmp_path, capsys):
    path = tmp_path / "right.txt"
    write(path, time, record(time))
    assert cosim.main(arguments(path)) == 0
    out = capsys.readouterr().out
    assert "wrong_captures = 0" in out
    assert "simulated_ns = 200.0" in out


def test_missing_column_fails(time, tmp_path):
    path = tmp_path / "short.txt"
    write(path, time, record(time), skip=("v(droop)",))
    assert cosim.main(arguments(path)) == 1


def test_too_few_captures_fail(time, tmp_path):
    path = tmp_path / "right.txt"
    write(path, time, record(time))
    assert cosim.main(arguments(path, expect=CYCLES)) == 1


def test_wrong_number_of_droops_fails(time, tmp_path):
    path = tmp_path / "right.txt"
    write(path, time, record(time))
    assert cosim.main(arguments(path, droops=2)) == 1


def test_garbled_record_fails():
    assert cosim.main(arguments(CASES / "cosim_garbled.txt", expect=0, droops=0)) == 1


def test_rails_must_match_select_pins(time):
    waves = record(time)
    waves["rails"] = waves["rails"][:3]
    with pytest.raises(MeasureError):
        cosim.judge(time, vdd=VDD, **waves)


def test_deck_follows_the_logic_masks():
    root = Path(__file__).parent.parent
    logic = (root / "rtl" / "droop_ctrl.sv").read_text()
    deck = (root / "benches" / "cosim.sp").read_text()
    reset_mask = int(re.search(r"RESET_MASK\s*=\s*(\d+)", logic).group(1))
    code_mask = int(re.search(r"CODE_MASK\s*=\s*(\d+)", logic).group(1))
    assert re.search(rf"^\.param reset_mask={reset_mask} code_mask={code_mask}$", deck, re.M)
    # the run ends 36 cycles after the late droop, which starts 72 cycles after both masks
    stop = re.search(r"^tran 1n (\d+)n$", deck, re.M)
    assert stop and int(stop.group(1)) == round((reset_mask + code_mask + 108) * PERIOD * 1e9)
