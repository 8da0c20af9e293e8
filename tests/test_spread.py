import json

import pytest

from model import ModelError, spread


def values_file(path, sigmas, means):
    rows = ["row,where,value,unit,netlist"]
    for code, value in sigmas.items():
        rows.append(f'trip_fall_sigma_mv,"hot_low code={code}.0 ramps=1.0, sigma of 20 samples",{value},mV,schematic')
    for code, value in means.items():
        rows.append(f'trip_fall_mean_mv,"hot_low code={code}.0 ramps=1.0, mean of 20 samples",{value},mV,schematic')
    path.write_text("\n".join(rows) + "\n")
    return path


def model_file(path, sigmas):
    cases = [{"code": code, "channel": channel, "sigma": sigmas.get(code, 4e-3), "sigma_offset": 4e-3,
              "sigma_tap": 0.5e-3, "sigma_noise": 0.4e-3}
             for code in range(32) for channel in range(4)]
    path.write_text(json.dumps({"corner": "hot_low", "cases": cases}))
    return path


def test_sampled_values_are_read_by_code(tmp_path):
    values = values_file(tmp_path / "values.csv", {23: 5.4, 31: 5.5}, {23: 1.3, 31: 1.2})
    assert spread.sampled(values, "trip_fall_sigma_mv") == {23: 5.4, 31: 5.5}
    assert spread.sampled(values, "trip_fall_mean_mv") == {23: 1.3, 31: 1.2}


def test_cover_takes_the_right_code(tmp_path, capsys):
    values = values_file(tmp_path / "values.csv", {23: 5.4, 31: 3.0}, {23: 1.3, 31: 1.2})
    # code 23 is covered, code 31 is not: the model's sigma there is 2.0 mV against 3.0 sampled,
    # which needs at least 3.0 / 1.32 = 2.28 mV
    model = model_file(tmp_path / "model.json", {23: 5.0e-3, 31: 2.0e-3})
    assert spread.main([str(values), str(model)]) == 1
    out = capsys.readouterr().out
    assert "  23           5.40          1.30         5.00" in out
    assert "NOT covered" in out.splitlines()[-1]
    model = model_file(tmp_path / "model.json", {23: 2.0e-3, 31: 5.0e-3})
    assert spread.main([str(values), str(model)]) == 1
    model = model_file(tmp_path / "model.json", {23: 5.0e-3, 31: 2.4e-3})
    assert spread.main([str(values), str(model)]) == 0
    assert spread.COVER == pytest.approx(0.76, abs=0.005)


def test_missing_or_garbled_input_fails(tmp_path):
    model = model_file(tmp_path / "model.json", {})
    assert spread.main([str(tmp_path / "absent.csv"), str(model)]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text('row,where,value\ntrip_fall_sigma_mv,"hot_low code=23.0",n/a\n')
    assert spread.main([str(garbled), str(model)]) == 1
    with pytest.raises(ModelError):
        spread.sampled(garbled, "trip_fall_mean_mv")
    values = values_file(tmp_path / "values.csv", {23: 5.4}, {23: 1.3})
    (tmp_path / "broken.json").write_text("{")
    assert spread.main([str(values), str(tmp_path / "broken.json")]) == 1
