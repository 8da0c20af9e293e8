#!/usr/bin/env python3
"""Logic bench: droop_ctrl against its reference model, then the reset test, in Icarus Verilog."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/droop_ctrl.sv"]

# top module, its sources after the RTL
BENCH = ("droop_ctrl_tb", ["tb/monitor_model.sv", "tb/droop_ctrl_tb.sv"])
RESET_TEST = ("reset_test", ["tb/reset_test.sv"])

CASES = 9

# Both simulations take well under a second of wall time. Their length is fixed in clock
# cycles by the benches themselves, and this only stops a hung tool.
TIMEOUT_S = 120

FINISHED = re.compile(r"\$finish called at")
CASE = re.compile(r"^case (\w+): (PASS|FAIL), (\d+) mismatches$")


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer printed exactly once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines '{name} = N' in the output, expected one")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"cannot read '{lines[0]}' as a count")
    return int(match.group(1))


def cases(text):
    """(name, passed, mismatches) for every case line of the logic bench."""
    found = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.match(line.strip())
            if not match:
                raise BenchError(f"cannot read case line '{line.strip()}'")
            name, verdict, mismatches = match.groups()
            found.append((name, verdict == "PASS", int(mismatches)))
    return found


def bench_figures(text):
    """failures, cases_failed, cycles and the case lines of the logic bench output."""
    if not FINISHED.search(text):
        raise BenchError("the logic bench did not reach $finish")
    failures = figure(text, "failures")
    cases_failed = figure(text, "cases_failed")
    cycles = figure(text, "cycles")
    found = cases(text)
    if len(found) != CASES:
        raise BenchError(f"{len(found)} case lines, expected {CASES}")
    failed = sum(1 for _, passed, _ in found if not passed)
    if failed != cases_failed:
        raise BenchError(f"{failed} cases print FAIL but cases_failed = {cases_failed}")
    for name, passed, mismatches in found:
        if passed != (mismatches == 0):
            raise BenchError(f"case {name} has {mismatches} mismatches and its verdict disagrees")
    if failures < sum(mismatches for _, _, mismatches in found):
        raise BenchError(f"failures = {failures} is below the sum of the case mismatches")
    if cycles <= 0:
        raise BenchError("the logic bench ran no clock cycle")
    return failures, cases_failed, cycles, found


def reset_figures(text):
    if not FINISHED.search(text):
        raise BenchError("the reset test did not reach $finish")
    return figure(text, "reset_unknowns")


def run(command, log, timeout=TIMEOUT_S):
    """Run a tool from the project's root, keep its output in log and return its stdout."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, sources, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *RTL, *sources],
        work / f"{top}.compile.log")
    return run(["vvp", "-n", str(image)], work / f"{top}.log")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, cases_failed, cycles, found = bench_figures(simulate(*BENCH, work))
        reset_unknowns = reset_figures(simulate(*RESET_TEST, work))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, passed, mismatches in found:
        print(f"case {name}: {'PASS' if passed else 'FAIL'}, {mismatches} mismatches")
    print(f"cycles = {cycles}")
    print(f"cases_failed = {cases_failed}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
