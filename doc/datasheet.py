#!/usr/bin/env python3
"""Writes the datasheet's stack, energy and mux sizing tables in doc/ from signoff sim runs."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tables  # noqa: E402
from tables import list_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "offline/datasheet.toml"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")
PRINTED = re.compile(r"^[a-z][a-z0-9_]*=")


class RunFailed(Exception):
    pass


# run outputs

def signoff_status(log, bench, corner):
    """None when signoff printed figures for the run, else what it printed instead."""
    if log is None or not log.is_file():
        return f"the signoff log {log} is missing"
    prefix = f"{bench} {corner}: "
    for line in log.read_text().splitlines():
        if line.startswith(prefix):
            rest = line[len(prefix):].strip()
            return None if PRINTED.match(rest) else rest
    return f"signoff printed no result for {bench} at {corner}"


def run_figures(path, names):
    """The named figures that ngspice printed in a run log, each exactly once."""
    if not path.is_file():
        raise RunFailed(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise RunFailed(f"{path} prints {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise RunFailed(f"{path} prints {name} as '{text}', not a number") from None
        if not math.isfinite(value):
            raise RunFailed(f"{path} prints {name} as {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise RunFailed(f"{path} lacks {shown}")
    return found


def collect(folder, log, bench, corners, names):
    """Figures of every corner that ran, and the reason for every one that did not."""
    results, failures = {}, {}
    for corner in corners:
        status = signoff_status(log, bench, corner)
        try:
            figures = run_figures(folder / "spec" / bench / corner / "run.log", names)
        except RunFailed as error:
            failures[corner] = status or str(error)
            continue
        if status is not None:
            failures[corner] = status
            continue
        results[corner] = figures
    return results, failures


# device sizes

def device_sizes(path):
    """Kind, width, length and fingers of every kit device in a subcircuit file."""
    if not path.is_file():
        raise SystemExit(f"doc/datasheet.py: {path} is missing")
    sizes = {}
    for line in path.read_text().splitlines():
        words = re.split(r"\s+[;$]\s", line, maxsplit=1)[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        kind = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")), None)
        if kind is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise SystemExit(f"doc/datasheet.py: {path}: {words[0]} has no w or l")
        sizes[words[0]] = (kind, values["w"], values["l"], values.get("ng", "1"))
    if not sizes:
        raise SystemExit(f"doc/datasheet.py: {path} holds no kit devices")
    return sizes


def size_text(size):
    kind, width, length, fingers = size
    text = f"{width.removesuffix('u')}/{length.removesuffix('u')}"
    return text if kind == "rppd" or fingers == "1" else f"{text}, {fingers} fingers"


# document

RECORDED = None


def header(generator_run, title, about):
    return tables.header("doc/datasheet.py", generator_run, title, about, RECORDED)


def failure_lines(failures, corners):
    if not failures:
        return []
    lines = ["Failed runs", "-----------", ""]
    for corner in corners:
        if corner in failures:
            lines.append(f"The {corner} run failed and is left out of the tables below: {failures[corner]}")
            lines.append("")
    return lines


def number(value, digits=3):
    return f"{value:.{digits}f}"


def significant(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


# stack

STACK_CORNERS = ("slow", "fast", "hot_low")
STACK_HEADROOM_CORNERS = (
    ("typ", "typ"), ("slow", "slow"), ("fast", "fast"), ("hot_low", "hot_low"),
    ("ss_125c_1v08", "ss, 125 C, 1.08 V, wcs"), ("ff_m40c_1v32", "ff, -40 C, 1.32 V, bcs"),
    ("ff_125c_1v08", "ff, 125 C, 1.08 V, bcs"), ("ss_m40c_1v32", "ss, -40 C, 1.32 V, wcs"),
    ("ss_m40c_1v08_bcs", "ss, -40 C, 1.08 V, bcs"), ("ff_125c_1v32_wcs", "ff, 125 C, 1.32 V, wcs"),
)
STACK_PAIR_MARGIN = 0.05
STACK_LEVELS = (("cm065", "0.65"), ("cm096", "0.96"))
STACK_STATES = (("reset", "reset"), ("eval", "evaluation"))
STACK_QUANTITIES = ("vgs", "vds", "vth", "vdss", "ids")
STACK_NMOS = ("xbias", "xtail", "xsink1", "xsink2", "xleg", "xin1", "xin2", "xshift1", "xshift2", "xclear1",
              "xclear2", "xlin1", "xlin2", "xln1", "xln2", "xon1", "xon2")
STACK_PMOS = ("xpbias", "xbleed1", "xbleed2", "xswitch2", "xpa1", "xpa2", "xcopy1", "xcopy2", "xreuse1",
              "xreuse2", "xlp1", "xlp2", "xset1", "xset2", "xop1", "xop2")
STACK_NODES = ("pbias", "tail", "drain1", "drain2", "level1", "level2", "common2", "charge1", "charge2", "reuse1",
               "reuse2", "foot1", "foot2", "node1", "node2", "inp", "inn", "outp", "outn")
STACK_BRANCHES = (
    ("Bias diode", ("xbias",)),
    ("Bleed bias leg and diode", ("xleg", "xpbias")),
    ("PA1 tail and input pair", ("xtail", "xin1", "xin2")),
    ("PA1 bleeds", ("xbleed1", "xbleed2")),
    ("Follower 1 and its sink", ("xshift1", "xsink1")),
    ("Follower 2 and its sink", ("xshift2", "xsink2")),
    ("PA2 switch, pair and clear devices", ("xswitch2", "xpa1", "xpa2", "xclear1", "xclear2")),
    ("Current-reuse copy 1 and its switch", ("xcopy1", "xreuse1")),
    ("Current-reuse copy 2 and its switch", ("xcopy2", "xreuse2")),
    ("Latch side 1", ("xset1", "xlp1", "xln1", "xlin1")),
    ("Latch side 2", ("xset2", "xlp2", "xln2", "xlin2")),
    ("Output inverter 1", ("xop1", "xon1")),
    ("Output inverter 2", ("xop2", "xon2")),
)

STACK_ABOUT = (
    "Operating points of every comparator device at the slow, fast and hot_low corners, from benches/stack.sp "
    "(signoff sim on offline/datasheet.toml). Both inputs sit at 0.65 or at 0.96 V behind equal 1 kOhm "
    "sources, with ibias at 10 uA. In reset the clocks are held with clk high. In evaluation clk is low, "
    "clkbnew is low and both PA2 outputs are held at 0.3 V through noiseless 10 Ohm resistors, as a few "
    "hundred picoseconds into a decision. With equal inputs the latch then rests at its balanced point, "
    "so its nodes and the output inverters sit partway between the rails."
    "\n\n"
    "The runs use the schematic comparator, so the device names are those of spice/comparator.spice. "
    "The values are PSP's own, which takes the lower terminal of an NMOS and the upper terminal of a PMOS "
    "as its source, so vgs, vds and ids are never negative and a PMOS shows source-gate and source-drain "
    "voltages. vdsat is PSP's vdss. A device is listed as below vth when vgs is under its threshold, "
    "otherwise as saturated when vds exceeds vdsat and as in triode when it does not. "
    "Switches and clear devices that are on sit in triode by design."
    "\n\n"
    "The first table gives the headroom of PA1 at every corner and at the crossings of make crossings. "
    "The pair needs at least 50 mV of vds above vdsat on both sides at both input levels. A bleed's vds is "
    "the drop across its load. PA2 is shown with its outputs held at 0.3 V (its current) and left free "
    "in evaluation (how far they settle above the higher latch input threshold), at a 0.65 V input."
)


def stack_names():
    names = [f"{device}_{state}_{level}_{quantity}"
             for device in STACK_NMOS + STACK_PMOS
             for state, _ in STACK_STATES for level, _ in STACK_LEVELS for quantity in STACK_QUANTITIES]
    names += [f"node_{node}_{state}_{level}" for node in STACK_NODES
              for state, _ in STACK_STATES for level, _ in STACK_LEVELS]
    names += [f"pair_margin_{state}_{level}" for state, _ in STACK_STATES for level, _ in STACK_LEVELS]
    names += [f"{name}_{level}" for name in ("pa2_margin_free", "node_charge_free") for level, _ in STACK_LEVELS]
    return names


def region(values):
    if values["vgs"] < values["vth"]:
        return "below vth"
    return "saturated" if values["vds"] >= values["vdss"] else "triode"


def headroom_table(results):
    title = "PA1 headroom"
    lines = [title, "-" * len(title), ""]
    columns = ["Corner", "Input (V)", "Pair vds - vdsat (V)", "Pair", "Load drop (V)", "Bleed vds - vdsat (V)",
               "PA2 current at 0.3 V (uA)", "PA2 outputs free above latch vth (V)"]
    rows = []
    for corner, label in STACK_HEADROOM_CORNERS:
        if corner not in results:
            continue
        figures = results[corner]
        for level, volts in STACK_LEVELS:
            pair = min(figures[f"pair_margin_{state}_{level}"] for state, _ in STACK_STATES)
            bleed = min(figures[f"{device}_{state}_{level}_vds"] - figures[f"{device}_{state}_{level}_vdss"]
                        for device in ("xbleed1", "xbleed2") for state, _ in STACK_STATES)
            drop = max(figures[f"{device}_eval_{level}_vds"] for device in ("xbleed1", "xbleed2"))
            pa2 = min(figures[f"{device}_eval_{level}_ids"] for device in ("xpa1", "xpa2"))
            rows.append([label, volts, number(pair), "met" if pair >= STACK_PAIR_MARGIN else "missed",
                         number(drop), number(bleed), significant(pa2 * 1e6),
                         number(figures[f"pa2_margin_free_{level}"])])
    if rows:
        return lines + list_table(columns, rows)
    return lines + ["No run gave values.", ""]


def stack_document(folder, log, schematic):
    sizes = device_sizes(schematic)
    for device in STACK_NMOS + STACK_PMOS:
        if device not in sizes:
            raise SystemExit(f"doc/datasheet.py: {schematic} has no device {device}")
    every = [corner for corner, _ in STACK_HEADROOM_CORNERS]
    results, failures = collect(folder, log, "stack", every, set(stack_names()))

    lines = header(f"{folder} (signoff sim {CONFIG} stack)", "Comparator stack", STACK_ABOUT)
    lines += failure_lines(failures, every)
    lines += headroom_table(results)
    columns = ["Device", "W/L (um)", "Corner", "Phase", "Input (V)", "vgs (V)", "vds (V)", "vth (V)",
               "vdsat (V)", "vds - vdsat (V)", "ids (uA)", "Region"]
    for title, devices in STACK_BRANCHES:
        lines += [title, "-" * len(title), ""]
        rows = []
        for device in devices:
            for corner in STACK_CORNERS:
                if corner not in results:
                    continue
                for state, phase in STACK_STATES:
                    for level, volts in STACK_LEVELS:
                        values = {quantity: results[corner][f"{device}_{state}_{level}_{quantity}"]
                                  for quantity in STACK_QUANTITIES}
                        rows.append([device, size_text(sizes[device]), corner, phase, volts,
                                     number(values["vgs"]), number(values["vds"]), number(values["vth"]),
                                     number(values["vdss"]), number(values["vds"] - values["vdss"]),
                                     significant(values["ids"] * 1e6), region(values)])
        if rows:
            lines += list_table(columns, rows)
        else:
            lines += ["No run gave values.", ""]

    lines += ["Nodes", "-----", "",
              "Node voltages of the same runs in volts, by corner, phase and input level. "
              "The PA1 loads drop the difference between vdd and drain1 or drain2.", ""]
    cases = [(corner, state, level) for corner in STACK_CORNERS if corner in results
             for state, _ in STACK_STATES for level, _ in STACK_LEVELS]
    if cases:
        phases = dict(STACK_STATES)
        levels = dict(STACK_LEVELS)
        node_columns = ["Node"] + [f"{corner} {phases[state]} {levels[level]}" for corner, state, level in cases]
        node_rows = [[node] + [number(results[corner][f"node_{node}_{state}_{level}"])
                               for corner, state, level in cases] for node in STACK_NODES]
        lines += list_table(node_columns, node_rows)
    else:
        lines += ["No run gave values.", ""]
    return lines, failures


# energy

ENERGY_CORNERS = ("typ", "slow", "fast", "hot_low")
ENERGY_BLOCKS = (("mux", "mux4"), ("ladder", "ladder"), ("comparator", "comparator"),
                 ("phase_gen", "phase_gen"), ("sr_latch", "sr_latch"), ("bias", "ibias pin"))
ENERGY_SUPPLY_TOLERANCE = 0.005

ENERGY_ABOUT = (
    "The whole monitor at 200 MHz, from benches/energy.sp (signoff sim on offline/datasheet.toml). "
    "The deck wires the five blocks and the estimated wire loads between them as droop_monitor.spice "
    "does, but feeds each block from vdd through its own 0 V source. The comparator and phase_gen are "
    "simulated from their extracted layouts (build/layout), as in the sign-off rows, and the other "
    "blocks from their schematics. The 10 uA ibias source is fed the same way "
    "and shown as its own row, since supply.sp counts it in the supply current. Code 15 and channel 0 "
    "are selected, and the rail steps 20 mV either side of the threshold every cycle, so the output "
    "toggles every cycle. Currents are averaged over the 20 cycles from 20 to 120 ns, and the energy a "
    "decision is vdd times the mean current times the 5 ns period. The string's current is drawn from "
    "vref and is shown apart (vref times its current times the period), since the specification's "
    "supply current leaves it out."
)


def energy_names():
    names = [f"{block}_current_ua" for block, _ in ENERGY_BLOCKS]
    names += [f"{block}_energy_fj" for block, _ in ENERGY_BLOCKS]
    names += ["supply_current_ua", "supply_energy_fj", "reference_current_ua", "reference_energy_fj"]
    return names


def energy_document(folder, log):
    results, failures = collect(folder, log, "energy", ENERGY_CORNERS, set(energy_names()))
    for corner, figures in list(results.items()):
        blocks = sum(figures[f"{block}_current_ua"] for block, _ in ENERGY_BLOCKS)
        supply = figures["supply_current_ua"]
        if abs(blocks - supply) > ENERGY_SUPPLY_TOLERANCE * abs(supply):
            failures[corner] = (f"the blocks draw {blocks:.3f} uA together but vdd gives {supply:.3f} uA, "
                                "so a block current is not read")
            del results[corner]

    lines = header(f"{folder} (signoff sim {CONFIG} energy)", "Energy a decision", ENERGY_ABOUT)
    lines += failure_lines(failures, ENERGY_CORNERS)
    corners = [corner for corner in ENERGY_CORNERS if corner in results]
    if not corners:
        return lines + ["No run gave values.", ""], failures

    lines += ["By block", "--------", "",
              "Mean current in uA and energy a decision in fJ at each corner.", ""]
    columns = ["Block"]
    for corner in corners:
        columns += [f"{corner} (uA)", f"{corner} (fJ)"]
    rows = []
    for block, label in ENERGY_BLOCKS + (("supply", "total from vdd"), ("reference", "string, from vref")):
        row = [label]
        for corner in corners:
            row += [significant(results[corner][f"{block}_current_ua"]),
                    significant(results[corner][f"{block}_energy_fj"])]
        rows.append(row)
    lines += list_table(columns, rows)
    return lines, failures


# mux sizing

MUX_RON_CORNER = "slow"
MUX_LEAK_CORNER = "fast"
MUX_LEVELS = (("0p54", "0.54"), ("0p65", "0.65"), ("0p96", "0.96"))
MUX_LEAK_LEVELS = (("0p65", "0.65"), ("0p96", "0.96"))
MUX_DEVICES = (("xtg1n0", "first gate, NMOS"), ("xtg1p0", "first gate, PMOS"),
               ("xtg2n0", "second gate, NMOS"), ("xtg2p0", "second gate, PMOS"),
               ("xshunt0", "shunt of the middle node to vss"))

MUX_ABOUT = (
    "Each channel of mux4 is a T-switch: two transmission gates in series, with the middle node tied to "
    "vss while the channel is off. These figures come from benches/mux_table.sp (signoff sim on "
    "offline/datasheet.toml), on the schematic mux4 alone. The sizes below are read from "
    "spice/mux4.spice and are the same in all four channels."
)


def mux_names():
    names = [f"ron_{gate}_{level}_kohm" for gate in ("first", "second", "total") for level, _ in MUX_LEVELS]
    names += [f"leak_{side}_{level}_na" for side in ("vss", "vdd") for level, _ in MUX_LEAK_LEVELS]
    return names


def mux_document(folder, log, schematic):
    sizes = device_sizes(schematic)
    for device, _ in MUX_DEVICES:
        if device not in sizes:
            raise SystemExit(f"doc/datasheet.py: {schematic} has no device {device}")
    corners = (MUX_RON_CORNER, MUX_LEAK_CORNER)
    results, failures = collect(folder, log, "mux_table", corners, set(mux_names()))

    lines = header(f"{folder} (signoff sim {CONFIG} mux_table)", "Mux sizing", MUX_ABOUT)
    lines += failure_lines(failures, corners)
    lines += ["Devices", "-------", ""]
    lines += list_table(["Device", "Role", "W (um)", "L (um)", "Fingers"],
                        [[device, role, sizes[device][1].rstrip("u"), sizes[device][2].rstrip("u"),
                          sizes[device][3]] for device, role in MUX_DEVICES])

    lines += ["On-resistance", "-------------", "",
              "The selected channel at the slow corner (ss, 1.08 V, -40 C), driven straight from an ideal "
              "source so the 1 kOhm rail source is not included. Each gate's resistance is the change of "
              "the voltage across it between test currents of +1 and -1 uA drawn from the output, which "
              "cancels the off channels' leakage.", ""]
    if MUX_RON_CORNER in results:
        figures = results[MUX_RON_CORNER]
        lines += list_table(["Input (V)", "First gate (kOhm)", "Second gate (kOhm)", "Channel (kOhm)"],
                            [[volts] + [number(figures[f"ron_{gate}_{level}_kohm"], 2)
                                        for gate in ("first", "second", "total")]
                             for level, volts in MUX_LEVELS])
    else:
        lines += ["The slow run gave no values.", ""]

    lines += ["Off-channel leakage", "-------------------", "",
              "Current of one off channel into the output at the fast corner (ff, 1.32 V, 125 C), positive "
              "into the output. The output is held at 0.65 or 0.96 V with en low, so every channel is off "
              "as a deselected one is, and all four inputs sit at vss or at vdd. One channel's share is a "
              "quarter of the holding source's current, its junctions included.", ""]
    if MUX_LEAK_CORNER in results:
        figures = results[MUX_LEAK_CORNER]
        lines += list_table(["Output (V)", "Off input at vss (nA)", "Off input at vdd (nA)"],
                            [[volts] + [number(figures[f"leak_{side}_{level}_na"], 1)
                                        for side in ("vss", "vdd")]
                             for level, volts in MUX_LEAK_LEVELS])
    else:
        lines += ["The fast run gave no values.", ""]
    return lines, failures


# entry

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=("stack", "energy", "mux"))
    parser.add_argument("folder", type=pathlib.Path, help="the --out folder of signoff sim")
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--log", type=pathlib.Path, required=True, help="what signoff printed")
    parser.add_argument("--schematic", type=pathlib.Path, help="the block's subcircuit, for device sizes")
    parser.add_argument("--commit", type=pathlib.Path,
                        help="file with git describe --always --dirty, written before the runs started")
    args = parser.parse_args(argv)
    global RECORDED
    RECORDED = args.commit

    if args.table == "stack":
        lines, failures = stack_document(args.folder, args.log, args.schematic or ROOT / "spice/comparator.spice")
    elif args.table == "energy":
        lines, failures = energy_document(args.folder, args.log)
    else:
        lines, failures = mux_document(args.folder, args.log, args.schematic or ROOT / "spice/mux4.spice")
    args.target.write_text("\n".join(lines).rstrip("\n") + "\n")

    for corner, reason in failures.items():
        print(f"doc/datasheet.py: {args.table} {corner} failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
