import numpy as np
import pytest

from measure import MeasureError, powerup

VDD = 1.2
VREF = 1.0


def waves(lead, unpowered=30e-6, powered=10e-6, rise=130e-9, end=2e-6):
    """vdd rising after lead, vref rising from 0, and the vref source's current (negative
    while it delivers), unpowered until vdd passes 1% of its final value, then powered."""
    time = np.arange(0, end, 1e-9)
    vdd = VDD * np.clip((time - lead) / rise, 0, 1)
    vref = VREF * np.clip(time / rise, 0, 1)
    current = np.where(vdd <= 0.01 * VDD, -unpowered, -powered)
    return time, vdd, vref, current


def test_well_current_is_the_extra_drawn_while_unpowered():
    time, vdd, vref, current = waves(lead=1e-6)
    extra, unpowered, powered = powerup.well_current(time, vdd, vref, current, VDD, VREF, 100e-9)
    assert extra == pytest.approx(20e-6, rel=1e-3)
    assert (unpowered, powered) == pytest.approx((30e-6, 10e-6), rel=1e-3)


def test_well_current_sign_follows_the_difference():
    time, vdd, vref, current = waves(lead=1e-6, unpowered=8e-6, powered=10e-6)
    assert powerup.well_current(time, vdd, vref, current, VDD, VREF, 100e-9)[0] == pytest.approx(
        -2e-6, rel=1e-3)


def test_no_figure_when_vref_rises_with_vdd():
    time, vdd, vref, current = waves(lead=0)
    assert powerup.well_current(time, vdd, vref, current, VDD, VREF, 100e-9) is None


def test_window_must_lie_in_the_record():
    time, vdd, vref, current = waves(lead=1e-6)
    with pytest.raises(MeasureError):
        powerup.mean_between(time, current, -1e-9, 50e-9)
    with pytest.raises(MeasureError):
        powerup.well_current(time, np.zeros_like(time), vref, current, VDD, VREF, 100e-9)


def write(path, time, vdd, vref, current, lead):
    rows = ["time v(vdd) v(vref) i(vsrc_ref) v(probe_lead)"]
    rows += [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e} {lead:.9e}"
             for t, a, b, c in zip(time, vdd, vref, current)]
    path.write_text("\n".join(rows) + "\n")


ARGS = ["--supply", "v(vdd)", "--reference", "v(vref)", "--current", "i(vsrc_ref)",
        "--lead", "v(probe_lead)", "--vdd", "1.2", "--vref", "1.0"]


def test_command_line(tmp_path, capsys):
    table = tmp_path / "powerup.txt"
    write(table, *waves(lead=1e-6), lead=1e-6)
    assert powerup.main([str(table)] + ARGS) == 0
    assert "vref_well_current_ua = 20.0" in capsys.readouterr().out
    write(table, *waves(lead=0), lead=0)
    assert powerup.main([str(table)] + ARGS) == 0
    assert "vref_well_current_ua" not in capsys.readouterr().out


def test_lead_without_a_measurement_fails(tmp_path, capsys):
    # The deck says vref leads, but vref is still rising when vdd starts.
    table = tmp_path / "powerup.txt"
    write(table, *waves(lead=50e-9), lead=50e-9)
    assert powerup.main([str(table)] + ARGS) == 1
    assert "vref_well_current_ua" not in capsys.readouterr().out


def test_bad_inputs_fail(tmp_path):
    assert powerup.main([str(tmp_path / "absent.txt")] + ARGS) == 1
    table = tmp_path / "short.txt"
    table.write_text("time v(vdd) v(vref)\n0 0 1\n1e-9 0 1\n2e-9 0 1\n")
    assert powerup.main([str(table)] + ARGS) == 1
