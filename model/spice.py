"""Decks for the model's block runs, and ngspice run one thread at a time."""

import os
import re
import subprocess
from pathlib import Path

from model import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?i)^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix)")


class Corner:
    """What signoff hands a command bench: the corner's header, the cells and the conditions."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.directory = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.rsrc = float(environ["SIGNOFF_RSRC"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.ibias = float(environ["SIGNOFF_IBIAS"])
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set, so the corner is unknown") from None
        except ValueError as error:
            raise ModelError(f"a corner setting is not a number: {error}") from None
        self.root = Path(environ.get("ROOT", Path(__file__).resolve().parent.parent))
        self.pdk = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")

    @property
    def tper(self):
        return 1.0 / self.fclk

    def mismatch_header(self, seed):
        """The corner's header with the kit's local mismatch on, drawn from seed."""
        text = self.header.read_text()
        changed = re.sub(r"(?m)^(\.lib\s+\S+cornerMOSlv\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text)
        changed = re.sub(r"(?m)^(\.lib\s+\S+cornerRES\.lib\s+res_\w+?)\s*$", r"\1_mismatch", changed)
        if changed.count("_mismatch") != 2:
            raise ModelError("the corner's header does not name the kit's MOS and resistor corners")
        changed, count = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", changed)
        if count != 1:
            changed += f"\n.option seed={seed}\n"
        path = self.directory / "model" / f"header_seed{seed}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(changed)
        return path

    def preamble(self, title, header=None):
        """Title, models, cells and the kit's logic cells, as every block deck starts."""
        stdcell = self.pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return "\n".join([
            f"* {title}",
            f".include {header or self.header}",
            f".include {self.netlist}",
            f".include {stdcell}",
            f".param tper={self.tper:.6g}",
            "",
        ])


def spiceinit(corner):
    """The kit's start-up file with one thread a run."""
    source = corner.pdk / "libs.tech/ngspice/.spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's .spiceinit: {error}") from None
    return "set num_threads=1\n" + text


def prepare(corner):
    """The folder of the block runs, with the start-up file that every run reads."""
    folder = corner.directory / "model"
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(spiceinit(corner))
    return folder


def run(corner, name, deck, expect=(), limit=1200):
    """Run one deck in the corner's folder and return its printed figures.

    Every name in expect must be printed with a finite value, and any error line in the
    log voids the run.
    """
    folder = prepare(corner)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=limit, env=environment)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {limit} s") from None
    except OSError as error:
        raise ModelError(f"{name}: cannot start ngspice: {error}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    return parse(text, expect, f"{name} ({log})")


def parse(text, expect=(), where="log"):
    """Figures printed as 'name = number'; a later value under one name is kept as a list."""
    for line in text.splitlines():
        if ERROR.match(line) and "warning" not in line.lower():
            raise ModelError(f"{where}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        figures.setdefault(match[1].lower(), []).append(value)
    for name in expect:
        values = figures.get(name.lower())
        if not values:
            raise ModelError(f"{where}: no figure {name} was printed")
        if not all(value == value and abs(value) != float("inf") for value in values):
            raise ModelError(f"{where}: {name} is not finite")
    return figures
