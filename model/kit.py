"""Local mismatch coefficients, read from the kit's model files."""

import math
import re
from pathlib import Path

from model import ModelError

MOS_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
RESISTOR_FILE = "libs.tech/ngspice/models/resistors_mod_mismatch.lib"


def read_parameters(path, names):
    """Values of '.param name = value' or '+name=value' lines, for the names asked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    values = {}
    for name in names:
        match = re.search(rf"(?im)^\s*(?:\.param|\+)\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ModelError(f"{path} gives no value for {name}")
        values[name] = float(match[1])
    return values


def mos_coefficients(pdk, kind):
    """Threshold (V um), current factor (um), width and length (m) coefficients of sg13_lv MOS."""
    prefix = f"sg13g2_lv_{kind}"
    names = [f"{prefix}_{item}_mm" for item in ("delvto", "factuo", "dw", "dl")]
    values = read_parameters(Path(pdk) / MOS_FILE, names)
    return dict(zip(("vth", "beta", "width", "length"), (values[name] for name in names)))


def resistor_coefficients(pdk, model="rppd"):
    """Sheet (% um), width and length (um^1.5) coefficients of a poly resistor."""
    path = Path(pdk) / RESISTOR_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    block = re.search(rf"(?is)\.subckt\s+{model}\b(.*?)\.ends", text)
    if not block:
        raise ModelError(f"{path} has no subcircuit {model}")
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"(?im)^\s*\+\s*{name}\s*=\s*([-+0-9.eE]+)", block[1])
        if not match:
            raise ModelError(f"{path}: {model} gives no {name}")
        values[name] = float(match[1])
    return {"sheet": values["smm_rsh"], "width": values["smm_w"], "length": values["smm_l"]}


def mos_sigmas(coefficients, width, length):
    """One-sigma threshold shift (V) and relative current-factor change of one instance.

    Width and length mismatch act on the current factor as W/L does, so they are folded into it.
    """
    area = width * length * 1e12
    if area <= 0:
        raise ModelError("a device with no area has no mismatch")
    threshold = coefficients["vth"] / math.sqrt(area)
    beta = math.sqrt((coefficients["beta"] / math.sqrt(area)) ** 2
                     + (coefficients["width"] / width) ** 2
                     + (coefficients["length"] / length) ** 2)
    return threshold, beta


def resistor_sigma(coefficients, width, length):
    """Relative one-sigma resistance change of one poly resistor (r3_cmc local variation)."""
    width_um = width * 1e6
    length_um = length * 1e6
    if width_um <= 0 or length_um <= 0:
        raise ModelError("a resistor with no area has no mismatch")
    sheet = coefficients["sheet"] / 100 / math.sqrt(width_um * length_um)
    across = coefficients["width"] / math.sqrt(length_um) / width_um
    along = coefficients["length"] / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)
