"""Devices of one subcircuit, read from the netlist that signoff hands the model."""

import re

from model import ModelError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 0.35u or 1.02p."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise ModelError(f"{text} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


class Device:
    """One instance of a kit device: its name, nodes, model and numeric parameters."""

    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters

    def __repr__(self):
        return f"Device({self.name} {self.model} {' '.join(self.nodes)})"


def devices(text, subckt, models):
    """Instances of the given kit models inside subckt, in netlist order."""
    inside = False
    found = None
    result = []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == subckt.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1].lower()
        if model not in models:
            continue
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                try:
                    parameters[key.lower()] = number(value)
                except ModelError:
                    raise ModelError(f"{subckt}: {fields[0]} has {field}, not a number") from None
        result.append(Device(fields[0].lower(), [node.lower() for node in positional[:-1]],
                             model, parameters))
    if not found:
        raise ModelError(f"no subcircuit {subckt} in the netlist")
    return result
