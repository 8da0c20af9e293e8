"""The model bench: block runs at the corner in hand, the model's terms and its figures."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import ModelError, blocks, kickback, latency, noise, offset, spice, taps, trip

COMMON_MODES = (0.65, 0.80, 0.96)
IMPEDANCES = (500.0, 1000.0, 2000.0)
OVERDRIVES = (0.002, 0.005, 0.020)
MIDSCALE = 15
# The logic captures trip on the next rising edge with 0.3 ns of setup.
SETUP = 0.3e-9
# Flicker noise is integrated from here, about the time over which a rail is watched.
LOWEST_FREQUENCY = 1e3
# The offset sum is checked against the kit's own mismatch draws at the typical process.
SAMPLES = 50
# A sigma from 50 samples has about 10% of sampling error, so the two must agree within 3 times that.
AGREEMENT = 0.3
# ngspice runs at a time, each on one thread
WORKERS = 3


def parallel(jobs, workers):
    """Results of independent block runs, each a (function, arguments) pair, in order.

    Each run is its own single-threaded ngspice process, so a few may share the machine.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def build(corner, workers=WORKERS):
    """Every block run and the model's parameters, as one dictionary."""
    parameters = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                  "vref": corner.vref, "rsrc": corner.rsrc}
    spice.prepare(corner)

    # runs that need nothing from the others
    first = [(blocks.tap_voltages, (corner,)),
             (blocks.channel_errors, (corner, COMMON_MODES)),
             (blocks.trip_search, (corner, MIDSCALE))]
    first += [(blocks.offset_sensitivities, (corner, vcm)) for vcm in COMMON_MODES]
    tap_values, channel_errors, (vtrip, vbefore), *offsets = parallel(first, workers)

    # thresholds
    chain, below = blocks.ladder_string(corner)
    resistor = blocks.kit.resistor_coefficients(corner.pdk)
    resistances = [length / width for _, width, length in chain]
    sigmas = [blocks.kit.resistor_sigma(resistor, width, length) for _, width, length in chain]
    parameters["taps"] = tap_values
    parameters["tap_sigma"] = list(taps.tap_sigmas(corner.vref, resistances, sigmas, below))
    parameters["channel_errors"] = channel_errors

    # comparator offset at three common modes
    for result in offsets:
        result["sigma"] = offset.sigma(result["contributions"])
    parameters["offset"] = offsets
    midscale = offsets[1]
    window = midscale["instant"] - midscale["evaluation_start"]
    transistor = (vtrip + vbefore) / 2

    # runs that start from the offset runs and the trip search
    second = [(blocks.preamplifier_noise, (corner, vcm)) for vcm in COMMON_MODES]
    second += [(blocks.kickback_run, (corner, MIDSCALE, rsrc)) for rsrc in IMPEDANCES]
    second += [(blocks.latency_run, (corner, MIDSCALE, transistor, OVERDRIVES))]
    sampled = corner.process == "tt"
    if sampled:
        seeds = list(range(1, SAMPLES + 1))
        second += [(blocks.sampled_offsets, (corner, midscale["vcm"], midscale["instant"],
                                             midscale["slope"], seeds[part::workers]))
                   for part in range(workers)]
    results = parallel(second, workers)
    spectra = results[:3]
    kicks = results[3:6]
    names, data, steps = results[6]
    samples = [value for part in results[7:] for value in part]

    # noise at the offset runs' integration windows
    parameters["noise"] = []
    for result, spectrum in zip(offsets, spectra):
        integration = result["instant"] - result["evaluation_start"]
        keep = spectrum["frequency"] >= LOWEST_FREQUENCY
        sigma = noise.input_sigma(spectrum["frequency"][keep], spectrum["output_density"][keep],
                                  spectrum["gain"], integration)
        if not noise.resistor_makes_noise(spectrum["check_density"], spectrum["check_resistance"],
                                          corner.temp):
            raise ModelError(f"the kit's rppd gave {spectrum['check_density']:.3g} V/sqrt(Hz) in "
                             ".noise, not its thermal noise, so the noise estimate is not trusted")
        parameters["noise"].append({"vcm": result["vcm"], "sigma": sigma, "window": integration,
                                    "gain": spectrum["gain"],
                                    "resistor_ratio": spectrum["check_density"]
                                    / noise.thermal_density(spectrum["check_resistance"], corner.temp)})

    # the sum against mismatch samples of the same comparator
    if sampled:
        sampled_sigma = float(np.std(samples, ddof=1))
        parameters["offset_samples"] = {"vcm": midscale["vcm"], "offsets": samples,
                                        "sigma": sampled_sigma, "mean": float(np.mean(samples))}
        if abs(midscale["sigma"] / sampled_sigma - 1) > AGREEMENT:
            raise ModelError(f"the offset sum {midscale['sigma'] * 1e3:.2f} mV and the sigma of "
                             f"{SAMPLES} mismatch samples {sampled_sigma * 1e3:.2f} mV disagree")

    # kickback against source impedance, at midscale
    level = corner.vdd / 2
    peaks, errors = [], []
    for run in kicks:
        names_kick, table = run["names"], run["data"]
        column = lambda name: table[:, names_kick.index(name)]
        time = table[:, 0]
        sense, rail = column("v(xdut.sense)"), column("v(railsrc0)")
        ref, clock = column("v(xdut.ref)"), column("v(clk)")
        peaks.append(kickback.peak(time, sense, rail, 20e-9))
        errors.append(kickback.decision_error(time, sense, ref, clock, tap_values[MIDSCALE], level,
                                              midscale["clock_delay"], window, 20e-9))
    parameters["kickback"] = {"rsrc": list(IMPEDANCES), "peak": peaks, "error": errors,
                              "peak_line": kickback.line(IMPEDANCES, peaks),
                              "error_line": kickback.line(IMPEDANCES, errors)}

    # latency against overdrive from the trip search's trip point
    times = latency.latencies(data[:, 0], data[:, names.index("v(clk)")],
                              data[:, names.index("v(trip)")], level, steps)
    t0, tau = latency.fit(OVERDRIVES, times)
    budget = corner.tper - SETUP - corner.tper / 2
    parameters["transistor_trip"] = transistor
    parameters["transistor_step"] = vbefore - vtrip
    parameters["latency"] = {"overdrive": list(OVERDRIVES), "latency": times, "t0": t0,
                             "tau": tau, "budget": budget,
                             "undecided": latency.undecided(t0, tau, budget)}
    return parameters


def effective(parameters):
    """Effective threshold, systematic error and sigma for every code and channel."""
    common = np.array(COMMON_MODES)
    nominal = [item["nominal_offset"] for item in parameters["offset"]]
    offset_sigma = [item["sigma"] for item in parameters["offset"]]
    noise_sigma = [item["sigma"] for item in parameters["noise"]]
    slope, intercept = parameters["kickback"]["error_line"]
    kick = slope * parameters["rsrc"] + intercept
    undecided = parameters["latency"]["undecided"]
    cases = []
    for code in range(32):
        tap = parameters["taps"][code]
        programmed = taps.programmed(code)
        vos = float(offset.along(common, nominal, programmed))
        sigma_os = float(offset.along(common, offset_sigma, programmed))
        sigma_n = float(offset.along(common, noise_sigma, programmed))
        sigma_tap = parameters["tap_sigma"][code]
        sigma = trip.total_sigma(sigma_os, sigma_tap, sigma_n)
        for channel in range(4):
            errors = [offset.along(common, [item[side] for item in parameters["channel_errors"][channel]],
                                   programmed) for side in ("low", "high")]
            centre = tap + vos - kick - float(np.mean(errors))
            worst_systematic = max((tap + vos - kick - float(error) - programmed for error in errors),
                                   key=abs)
            cases.append({"code": code, "channel": channel, "threshold": centre,
                          "systematic": worst_systematic, "sigma": sigma,
                          "sigma_offset": sigma_os, "sigma_tap": sigma_tap, "sigma_noise": sigma_n,
                          "offset": vos, "kick": kick,
                          "window": trip.window(worst_systematic, undecided, sigma)})
    return cases


def report(parameters, cases):
    """The bench's printed figures, in signoff's 'name = number' form."""
    worst = trip.worst(cases)
    midscale = next(case for case in cases if case["code"] == MIDSCALE and case["channel"] == 0)
    lines = [
        ("trip_window_mv", worst["window"] * 1e3),
        ("model_match_mv", (midscale["threshold"] - parameters["transistor_trip"]) * 1e3),
        ("window_code", worst["code"]),
        ("window_channel", worst["channel"]),
        ("window_systematic_mv", worst["systematic"] * 1e3),
        ("window_offset_sigma_mv", worst["sigma_offset"] * 1e3),
        ("window_tap_sigma_mv", worst["sigma_tap"] * 1e3),
        ("window_noise_sigma_mv", worst["sigma_noise"] * 1e3),
        ("window_undecided_mv", parameters["latency"]["undecided"] * 1e3),
        ("model_midscale_v", midscale["threshold"]),
        ("transistor_midscale_v", parameters["transistor_trip"]),
        ("tap_error_worst_mv", max(taps.tap_errors(parameters["taps"]), key=abs) * 1e3),
    ]
    for item in parameters["offset"]:
        tag = f"{round(item['vcm'] * 100):03d}"
        lines += [(f"offset_sum_sigma_{tag}_mv", item["sigma"] * 1e3),
                  (f"offset_nominal_{tag}_mv", item["nominal_offset"] * 1e3)]
    if "offset_samples" in parameters:
        lines += [("offset_sampled_sigma_080_mv", parameters["offset_samples"]["sigma"] * 1e3),
                  ("offset_sampled_mean_080_mv", parameters["offset_samples"]["mean"] * 1e3)]
    for item in parameters["noise"]:
        tag = f"{round(item['vcm'] * 100):03d}"
        lines += [(f"noise_estimate_{tag}_mv", item["sigma"] * 1e3),
                  (f"noise_window_{tag}_ns", item["window"] * 1e9),
                  (f"rppd_noise_ratio_{tag}", item["resistor_ratio"])]
    for rsrc, peak, error in zip(parameters["kickback"]["rsrc"], parameters["kickback"]["peak"],
                                 parameters["kickback"]["error"]):
        lines += [(f"kick_peak_{rsrc:.0f}_mv", peak * 1e3), (f"kick_error_{rsrc:.0f}_mv", error * 1e3)]
    for overdrive, value in zip(parameters["latency"]["overdrive"], parameters["latency"]["latency"]):
        lines.append((f"latency_{overdrive * 1e3:.0f}mv_ns", value * 1e9))
    lines.append(("latency_tau_ps", parameters["latency"]["tau"] * 1e12))
    for name, value in lines:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return [f"{name} = {value:.6g}" for name, value in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description=__doc__)
    parser.add_argument("--output", help="model parameters as JSON (default: SIGNOFF_DIR/model.json)")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        parameters = build(corner)
        cases = effective(parameters)
        lines = report(parameters, cases)
    except ModelError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    parameters["cases"] = cases
    output = arguments.output or corner.directory / "model.json"
    with open(output, "w") as handle:
        json.dump(parameters, handle, indent=1, default=float)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
