#!/usr/bin/env python3
"""Types out spice/ladder.spice: string, switch tree, hold cap and replica path."""

import pathlib
import sys

UNIT = "rppd w=2u l=1.81u b=0"
REPLICA = "rppd w=1u l=3.62u b=0"
SWITCH_N = "sg13_lv_nmos w=1u l=0.5u ng=1"
SWITCH_P = "sg13_lv_pmos w=8u l=0.2u ng=1"
# Levels 2 to 5 sit in series behind level 1, so their PMOS is twice as wide.
SWITCH_P_WIDE = "sg13_lv_pmos w=16u l=0.2u ng=1"
BELOW = 65
TAPS = 32
ABOVE = 4
LEVELS = 5
HOLD_SIDE = 48.3


def code_buffers():
    lines = [
        "* code buffers",
        "* Each pin sees one inverter, and the tree takes both polarities from inside the block.",
    ]
    notes = {
        "bn": " $ drives one inverter",
        "bp": " $ about equal edges with the NMOS",
        "tn": " $ 32 switch gates on each polarity at level 1",
        "tp": " $ about equal edges with the NMOS",
    }
    for bit in range(LEVELS):
        pin = f"code{bit}"
        devices = [
            ("bn", f"{pin}_b {pin} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1"),
            ("bp", f"{pin}_b {pin} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1"),
            ("tn", f"{pin}_t {pin}_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1"),
            ("tp", f"{pin}_t {pin}_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1"),
        ]
        for role, body in devices:
            if bit == 0:
                note = notes[role]
            elif role == "bn":
                note = " $ sizes as code0"
            else:
                note = ""
            lines.append(f"x{pin}_{role} {body}{note}")
    return lines


def string():
    nodes = ["vss"] + [f"low{n}" for n in range(1, BELOW)] + [f"tap{n}" for n in range(TAPS)]
    nodes += [f"high{n}" for n in range(1, ABOVE)] + ["vref"]
    resistors = [f"xr{n} {nodes[n - 1]} {nodes[n]} vss {UNIT}" for n in range(1, len(nodes))]
    resistors[0] += (" $ about 0.27 kOhm at typical, so 100 units draw 37 uA from vref and ref"
                     " settles about a quarter faster than with 0.5 kOhm units")
    lines = [
        f"* string, {BELOW} units below tap 0",
        "* Every segment is a run of this one unit, so the end and contact resistance ratio out.",
        *resistors[:BELOW],
        "",
        f"* one unit a step, taps 0 to {TAPS - 1}",
        *resistors[BELOW:BELOW + TAPS - 1],
        "",
        f"* four units above tap {TAPS - 1}",
        *resistors[BELOW + TAPS - 1:],
    ]
    return lines


def tree_level(level, inputs, outputs):
    pin = f"code{level - 1}"
    switch_p = SWITCH_P if level == 1 else SWITCH_P_WIDE
    lines = []
    for index, output in enumerate(outputs):
        low, high = inputs[2 * index], inputs[2 * index + 1]
        name = f"xt{level}_{index}"
        lines += [
            f"{name}lo_n {low} {pin}_b {output} vss {SWITCH_N}",
            f"{name}lo_p {low} {pin}_t {output} vdd {switch_p}",
            f"{name}hi_n {high} {pin}_t {output} vss {SWITCH_N}",
            f"{name}hi_p {high} {pin}_b {output} vdd {switch_p}",
        ]
    return lines


def tree():
    lines = []
    inputs = [f"tap{n}" for n in range(TAPS)]
    for level in range(1, LEVELS + 1):
        count = len(inputs) // 2
        outputs = [f"level{level}_{n}" for n in range(count)] if level < LEVELS else ["picked"]
        body = tree_level(level, inputs, outputs)
        if level == 1:
            body[0] += (" $ 0.5 um conducts best at low signal; when off its gate sits below"
                        " the taps, so it hardly leaks")
            body[1] += " $ about 2.2 kOhm at 0.65 V at slow, against 11 kOhm allowed"
            body[2] += " $ every tree switch has these two sizes"
            lines += [
                "* tree level 1, code0 picks between neighbouring taps",
                "* Every tap sits at 0.65 V or above, where the NMOS hardly conducts at slow,"
                " so the PMOS sets the",
                "* switch resistance and the NMOS only helps at typical and fast.",
            ]
        else:
            if level == 2:
                body[1] += (" $ twice level 1, which shortens the settling; the tree's junction leakage"
                            " lifts code 0 by 0.73 mV at fast")
            lines.append(f"* tree level {level}, code{level - 1}")
        lines += body + [""]
        inputs = outputs
    return lines


def replica_and_hold():
    return [
        "* replica of the sense path",
        "* A unit resistor and an always-on copy of a mux channel, as in the sense path.",
        f"xreplica_r picked replica_in vss {REPLICA} $ about the 1 kOhm"
        " rail source",
        "xreplica_tg1n replica_in vdd replica_mid vss sg13_lv_nmos w=8u l=0.5u ng=2 $ the mux channel's"
        " sizes, with the PMOS length it had before",
        "xreplica_tg1p replica_in vss replica_mid vdd sg13_lv_pmos w=28u l=0.2u ng=4 $ 0.2 um kept,"
        " since with the hold cap on ref this copy is only a series resistance",
        "xreplica_tg2n replica_mid vdd ref vss sg13_lv_nmos w=2u l=0.5u ng=1",
        "xreplica_tg2p replica_mid vss ref vdd sg13_lv_pmos w=28u l=0.2u ng=4",
        "xreplica_shunt replica_mid vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ kept off, it"
        " loads replica_mid as the mux shunt does",
        "",
        "* hold cap",
        "* It sits on ref, next to inn, because the inn device's charge after a deep droop came",
        "* back through the replica's resistance as a spike of several millivolts when the cap",
        "* sat behind it.",
        f"xhold ref vss cap_cmim w={HOLD_SIDE}u l={HOLD_SIDE}u $ 3.5 pF keeps ref within 2 mV after"
        " a deep droop; more lengthens the masks",
    ]


def netlist():
    lines = [
        "* Pepper-trip threshold ladder, generated by spice/ladder.py: edit the script, not this file",
        ".subckt ladder vref code0 code1 code2 code3 code4 ref vdd vss",
        "",
        *code_buffers(),
        "",
        *string(),
        "",
        *tree(),
        *replica_and_hold(),
        ".ends ladder",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    target = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(__file__).with_suffix(".spice")
    target.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
