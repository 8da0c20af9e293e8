"""Trip-probability curves for every code and channel, and the datasheet's plots, from model runs."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from model import ModelError, trip

SPAN = 5.0
POINTS = 101


def load(paths):
    """Model parameters of each corner, by corner name."""
    runs = {}
    for path in paths:
        try:
            with open(path) as handle:
                parameters = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        if "cases" not in parameters or "corner" not in parameters:
            raise ModelError(f"{path} is not a model run")
        runs[parameters["corner"]] = parameters
    if not runs:
        raise ModelError("no model runs given")
    return runs


def curve(case):
    """Rail voltages five sigma either side of the effective threshold, and P(trip)."""
    rail = case["threshold"] + case["sigma"] * np.linspace(-SPAN, SPAN, POINTS)
    return rail, trip.probability(rail, case["threshold"], case["sigma"])


def write_tables(runs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for corner, parameters in runs.items():
        path = folder / f"trip_probability_{corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["code", "channel", "rail_v", "probability"])
            for case in parameters["cases"]:
                rail, probability = curve(case)
                for value, chance in zip(rail, probability):
                    writer.writerow([case["code"], case["channel"], f"{value:.6f}", f"{chance:.6f}"])


def plots(runs, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    order = [name for name in ("typ", "slow", "fast") if name in runs] + \
            [name for name in runs if name not in ("typ", "slow", "fast")]
    style = {"figsize": (4.2, 3.0), "dpi": 110}

    # trip probability at three codes, channel 0, every corner
    figure, axes = plt.subplots(**style)
    for corner in order:
        for code in (0, 15, 31):
            case = next(c for c in runs[corner]["cases"] if c["code"] == code and c["channel"] == 0)
            rail, probability = curve(case)
            offset = (rail - (0.65 + 0.01 * code)) * 1e3
            axes.plot(offset, probability, label=f"{corner}, code {code}")
    axes.set_xlabel("rail minus programmed threshold (mV)")
    axes.set_ylabel("trip probability")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "trip_probability.png")
    plt.close(figure)

    # latency against overdrive
    figure, axes = plt.subplots(**style)
    for corner in order:
        data = runs[corner]["latency"]
        overdrive = np.array(data["overdrive"]) * 1e3
        axes.plot(overdrive, np.array(data["latency"]) * 1e9, "o", label=corner)
        line = np.logspace(np.log10(overdrive[0] / 2), np.log10(overdrive[-1] * 2), 30)
        axes.plot(line, (data["t0"] - data["tau"] * np.log(line * 1e-3)) * 1e9, "-", lw=0.8,
                  color=axes.lines[-1].get_color())
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("latency (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "latency_overdrive.png")
    plt.close(figure)

    # kickback against source impedance
    figure, axes = plt.subplots(**style)
    for corner in order:
        data = runs[corner]["kickback"]
        axes.plot(np.array(data["rsrc"]) / 1e3, np.array(data["peak"]) * 1e3, "o-", label=corner)
    axes.set_xlabel("rail source impedance (kOhm)")
    axes.set_ylabel("peak kickback (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "kickback_impedance.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.curves", description=__doc__)
    parser.add_argument("runs", nargs="+", help="model.json of each corner's model run")
    parser.add_argument("--tables", required=True, help="folder for the curve tables")
    parser.add_argument("--plots", help="folder for the datasheet's PNG plots")
    arguments = parser.parse_args(argv)
    try:
        runs = load(arguments.runs)
        write_tables(runs, Path(arguments.tables))
        if arguments.plots:
            plots(runs, Path(arguments.plots))
    except (ModelError, StopIteration, KeyError) as error:
        print(f"model.curves: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
