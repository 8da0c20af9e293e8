"""Whole-monitor trip spread from mismatch samples beside the model's sigma at the same codes."""

import argparse
import csv
import re
import sys
from pathlib import Path

from scipy.stats import chi2

from model import ModelError
from model.curves import load

# The model covers the samples when its sigma reaches the sampled one divided by the upper
# 97.5% bound of a sigma drawn from 20 samples of a normal population (1.32).
SAMPLES = 20
COVER = ((SAMPLES - 1) / chi2.ppf(0.975, SAMPLES - 1)) ** 0.5

WHERE = re.compile(r"code=(\d+)(?:\.0)?\b")


def sampled(values, row):
    """Value of row by code, from the values.csv that signoff sim wrote."""
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {values}: {error}") from None
    result = {}
    for item in rows:
        if item.get("row") != row:
            continue
        match = WHERE.search(item.get("where", ""))
        if not match:
            raise ModelError(f"{values}: a {row} value names no code")
        try:
            value = float(item["value"])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{values}: {row} at code {match.group(1)} is not a number") from None
        result[int(match.group(1))] = value
    if not result:
        raise ModelError(f"{values} holds no {row} value")
    return result


def compare(sigmas, means, parameters, channel=0):
    """Per code: sampled sigma and mean, the model's terms and whether its sigma covers the samples."""
    cases = {(case["code"], case["channel"]): case for case in parameters["cases"]}
    lines = []
    for code in sorted(sigmas):
        case = cases.get((code, channel))
        if case is None:
            raise ModelError(f"the model has no case for code {code}, channel {channel}")
        sampled_sigma = sigmas[code] * 1e-3
        lines.append({"code": code, "sampled_sigma": sampled_sigma, "sampled_mean": means.get(code, float("nan")) * 1e-3,
                      "model_sigma": case["sigma"], "offset": case["sigma_offset"], "tap": case["sigma_tap"],
                      "noise": case["sigma_noise"],
                      "covers": case["sigma"] >= COVER * sampled_sigma})
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.spread", description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of the trip samples (signoff sim)")
    parser.add_argument("model", type=Path, help="model.json of the model bench at the same corner")
    arguments = parser.parse_args(argv)
    try:
        sigmas = sampled(arguments.values, "trip_fall_sigma_mv")
        means = sampled(arguments.values, "trip_fall_mean_mv")
        runs = load([arguments.model])
        (corner, parameters), = runs.items()
        lines = compare(sigmas, means, parameters)
    except ModelError as error:
        print(f"model.spread: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}: {SAMPLES} samples against the model, which covers them when its sigma "
          f"reaches {COVER:.2f} of theirs")
    print("code  sampled sigma  sampled mean  model sigma  offset  tap  noise  (mV)")
    for line in lines:
        print(f"{line['code']:4d}  {line['sampled_sigma'] * 1e3:13.2f}  {line['sampled_mean'] * 1e3:12.2f}  "
              f"{line['model_sigma'] * 1e3:11.2f}  {line['offset'] * 1e3:6.2f}  {line['tap'] * 1e3:4.2f}  "
              f"{line['noise'] * 1e3:5.2f}  {'covered' if line['covers'] else 'NOT covered'}")
    return 0 if all(line["covers"] for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
