import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASE_NAMES = [
    "droop_after_channel_change",
    "code_change_during_channel_change",
    "channel_change_during_code_change",
    "reset_exit_with_channel_request",
    "reset_exit_without_channel_request",
    "clear_with_capture",
    "change_inside_one_droop",
    "count_saturation",
    "clock_stop",
]


def bench_output(mismatches=None, failures=None, cases_failed=None, cycles=7443):
    mismatches = mismatches or {}
    lines = []
    for name in CASE_NAMES:
        missed = mismatches.get(name, 0)
        lines.append(f"case {name}: {'PASS' if missed == 0 else 'FAIL'}, {missed} mismatches")
    if failures is None:
        failures = sum(mismatches.values())
    if cases_failed is None:
        cases_failed = sum(1 for missed in mismatches.values() if missed)
    lines += [
        f"cycles = {cycles}",
        "unknown events = 0",
        f"failures = {failures}",
        f"cases_failed = {cases_failed}",
        "tb/droop_ctrl_tb.sv:475: $finish called at 45215500 (1ps)",
    ]
    return "\n".join(lines) + "\n"


RESET_OUTPUT = (
    "phase inputs driven: 0 checks with unknown outputs\n"
    "phase inputs unknown: 0 checks with unknown outputs\n"
    "reset_unknowns = 0\n"
    "tb/reset_test.sv:141: $finish called at 7087000 (1ps)\n"
)


def test_good_output_is_read():
    failures, cases_failed, cycles, found = logic.bench_figures(bench_output())
    assert (failures, cases_failed, cycles) == (0, 0, 7443)
    assert [name for name, _, _ in found] == CASE_NAMES
    assert logic.reset_figures(RESET_OUTPUT) == 0


def test_failing_case_is_read():
    text = bench_output({"clock_stop": 3, "count_saturation": 2})
    failures, cases_failed, _, found = logic.bench_figures(text)
    assert (failures, cases_failed) == (5, 2)
    assert ("clock_stop", False, 3) in found


def test_missing_failures_line_fails():
    text = "\n".join(line for line in bench_output().splitlines()
                     if not line.startswith("failures"))
    with pytest.raises(logic.BenchError, match="no line 'failures"):
        logic.bench_figures(text)


def test_missing_reset_line_fails():
    text = RESET_OUTPUT.replace("reset_unknowns = 0\n", "")
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.reset_figures(text)


@pytest.mark.parametrize("garbled", ["failures = x", "failures = 1.5", "failures = -2",
                                     "failures =", "failures = 3 checks"])
def test_garbled_number_fails(garbled):
    text = bench_output().replace("failures = 0", garbled)
    with pytest.raises(logic.BenchError):
        logic.bench_figures(text)


def test_repeated_figure_fails():
    text = bench_output() + "failures = 0\n"
    with pytest.raises(logic.BenchError, match="expected one"):
        logic.bench_figures(text)


def test_unfinished_simulation_fails():
    text = "\n".join(line for line in bench_output().splitlines() if "$finish" not in line)
    with pytest.raises(logic.BenchError, match="finish"):
        logic.bench_figures(text)
    with pytest.raises(logic.BenchError, match="finish"):
        logic.reset_figures(RESET_OUTPUT.replace("$finish", "stop"))


def test_missing_case_fails():
    text = "\n".join(line for line in bench_output().splitlines()
                     if "clock_stop" not in line)
    with pytest.raises(logic.BenchError, match="case lines"):
        logic.bench_figures(text)


def test_verdicts_must_agree():
    with pytest.raises(logic.BenchError, match="cases print FAIL"):
        logic.bench_figures(bench_output({"clock_stop": 1}, cases_failed=0))
    with pytest.raises(logic.BenchError, match="below the sum"):
        logic.bench_figures(bench_output({"clock_stop": 4}, failures=1))


def test_failed_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.run(["false"], tmp_path / "false.log")
    with pytest.raises(logic.BenchError, match="cannot run"):
        logic.run([str(tmp_path / "missing-tool")], tmp_path / "missing.log")


def test_bench_without_iverilog_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "iverilog" in capsys.readouterr().err


def test_time_out_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="timed out"):
        logic.run(["sleep", "5"], tmp_path / "sleep.log", timeout=0.2)


def parameter(path, name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.]+)", (ROOT / path).read_text())
    assert match, f"no value of {name} in {path}"
    return float(match.group(1))


def test_bench_expects_the_logic_masks():
    for name in ("CHANNEL_SETTLE", "CODE_MASK", "RESET_MASK"):
        assert parameter("tb/droop_ctrl_tb.sv", name) == parameter("rtl/droop_ctrl.sv", name)


def test_masks_outlast_the_modelled_settling():
    period_ns = 5.0
    reset_mask = parameter("rtl/droop_ctrl.sv", "RESET_MASK")
    code_mask = parameter("rtl/droop_ctrl.sv", "CODE_MASK")
    assert reset_mask * period_ns >= parameter("tb/monitor_model.sv", "RESET_SETTLE_NS")
    assert code_mask * period_ns >= parameter("tb/monitor_model.sv", "CODE_SETTLE_NS")
    assert reset_mask * period_ns >= parameter("tb/reset_test.sv", "REFERENCE_SETTLE_NS")
    # the reset test watches the outputs past the end of the reset mask
    assert parameter("tb/reset_test.sv", "CHECKED_CYCLES") > reset_mask
