"""Block simulations that give the model its parameters at one corner."""

import math

import numpy as np

from model import ModelError, kit, netlist, spice

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# comparator alone between equal sources, as in the offset bench
COMPARATOR_FIXTURE = """
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
isrc_bias vdd ibias {ibias}

* clock through kit inverters
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk_in clk_mid vdd_bench 0 sg13g2_inv_4

* equal sources around the common mode
vcommon common 0 {vcm}
vhalfp srcp common 0
vhalfn common srcn 0
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}

xpg clk_in clk clkb clkbnew vdd vss phase_gen
xcmp inp inn clk clkb clkbnew ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1
"""


def comparator_devices(corner):
    """Every comparator MOS and poly resistor that carries current, with its one-sigma mismatch."""
    text = corner.netlist.read_text()
    coefficients = {"sg13_lv_nmos": kit.mos_coefficients(corner.pdk, "nmos"),
                    "sg13_lv_pmos": kit.mos_coefficients(corner.pdk, "pmos")}
    resistor = kit.resistor_coefficients(corner.pdk)
    result = []
    for device in netlist.devices(text, "comparator", MOS + ("rppd",)):
        if len(set(device.nodes[:2])) == 1 and device.model == "rppd":
            continue
        if device.model in MOS and len(set(device.nodes[:3])) == 1:
            continue
        try:
            width, length = device.parameters["w"], device.parameters["l"]
        except KeyError:
            raise ModelError(f"comparator {device.name} has no w or l") from None
        if device.model == "rppd":
            sigma = kit.resistor_sigma(resistor, width, length)
            result.append((device, "resistance", sigma, length))
        else:
            threshold, beta = kit.mos_sigmas(coefficients[device.model], width, length)
            result.append((device, "threshold", threshold, None))
            result.append((device, "beta", beta, None))
    if not result:
        raise ModelError("the comparator has no devices to perturb")
    return result


def perturbation_lines(device, kind, amount, nominal_length):
    """alter lines that apply amount (volts, or a relative change) to one device, and undo it."""
    path = f"@n.xcmp.{device.name}"
    if kind == "threshold":
        name = f"{path}.n{device.model}[delvto]"
        return [f"alter {name} = {amount:.6g}"], [f"alter {name} = 0"]
    if kind == "beta":
        name = f"{path}.n{device.model}[factuo]"
        return [f"alter {name} = {1 + amount:.8g}"], [f"alter {name} = 1"]
    # a longer body raises the resistance in proportion
    name = f"{path}.nr1[l]"
    return ([f"alter {name} = {nominal_length * (1 + amount):.6g}"],
            [f"alter {name} = {nominal_length:.6g}"])


def set_difference(difference):
    half = difference / 2
    return [f"alter vhalfp dc = {half:.6g}", f"alter vhalfn dc = {half:.6g}"]


def offset_sensitivities(corner, vcm, step=1e-3, share=0.5):
    """Nominal offset and each device's offset for one sigma of mismatch, at one common mode.

    The latch node difference at a fixed instant early in regeneration is linear in the
    input difference, so two nominal runs at +-step give its slope, and one run a device
    with a fraction share of a sigma applied gives that device's offset.
    """
    tag = f"{corner.name}_{vcm:g}".replace(".", "p")
    deck = corner.preamble(f"comparator offset sensitivity at {vcm} V")
    deck += f".param vcm={vcm}\n" + COMPARATOR_FIXTURE
    stop = corner.tper * 0.95

    # nominal runs at three differences
    control = [".control", "save v(xcmp.node1) v(xcmp.node2) v(clk) v(clk_in)"]
    for index, difference in enumerate((step, -step)):
        control += set_difference(difference)
        control += [f"tran 10p {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {tag}_slope_{index}.txt v(xcmp.node1) v(xcmp.node2) v(clk) v(clk_in)"]
    control += [".endc", ".end"]
    name = f"offset_slope_{tag}"
    spice.run(corner, name, deck + "\n".join(control) + "\n")
    folder = corner.directory / "model"
    tables = []
    for index in range(2):
        names, data = read_wrdata(folder / f"{tag}_slope_{index}.txt")
        tables.append(data)
    instant = linear_instant(tables[0], tables[1])
    from model.kickback import falling_edges
    start = float(falling_edges(tables[0][:, 0], tables[0][:, 3], corner.vdd / 2)[0])
    source = float(falling_edges(tables[0][:, 0], tables[0][:, 4], corner.vdd / 2)[0])
    if not source < start < instant:
        raise ModelError("the latch parts before its clock falls")

    # one run a perturbed device
    # A 50 ps largest step moves the offset sums by about 1% against 10 ps, for a quarter less time.
    devices = comparator_devices(corner)
    control = [".control", "save v(xcmp.node1) v(xcmp.node2)"]
    measure = lambda label: [f"tran 10p {instant + 50e-12:.6g} 0 50p",
                             f"meas tran node1 find v(xcmp.node1) at={instant:.6g}",
                             f"meas tran node2 find v(xcmp.node2) at={instant:.6g}",
                             f"let {label} = node1 - node2",
                             f"echo \"{label} = $&{label}\""]
    for label, difference in (("plus", step), ("minus", -step), ("zero", 0.0)):
        control += set_difference(difference) + measure(label)
    for index, (device, kind, sigma, length) in enumerate(devices):
        apply, undo = perturbation_lines(device, kind, share * sigma, length)
        control += apply + measure(f"device{index}") + undo
    control += [".endc", ".end"]
    name = f"offset_devices_{corner.name}_{vcm:g}".replace(".", "p")
    expect = ["plus", "minus", "zero"] + [f"device{index}" for index in range(len(devices))]
    figures = spice.run(corner, name, deck + "\n".join(control) + "\n", expect=expect)
    value = lambda label: figures[label][-1]

    slope = (value("plus") - value("minus")) / (2 * step)
    if abs(slope) < 1.0:
        raise ModelError(f"latch gain {slope:.3g} at {vcm} V is too small to read offsets")
    nominal = -value("zero") / slope
    contributions = []
    for index, (device, kind, sigma, length) in enumerate(devices):
        shift = -(value(f"device{index}") - value("zero")) / slope / share
        contributions.append({"device": device.name, "model": device.model, "kind": kind,
                              "sigma": sigma, "offset_per_sigma": shift})
    return {"vcm": vcm, "nominal_offset": nominal, "slope": slope, "instant": instant,
            "evaluation_start": start, "clock_delay": start - source,
            "contributions": contributions}


def read_wrdata(path):
    from measure import MeasureError, read_table
    try:
        return read_table(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def linear_instant(plus, minus, level=0.03):
    """First instant after the evaluation starts at which the two runs' latch difference
    parts by level (volts each way), where regeneration is still linear."""
    time = plus[:, 0]
    first = plus[:, 1] - plus[:, 2]
    second = np.interp(time, minus[:, 0], minus[:, 1] - minus[:, 2])
    half = (first - second) / 2
    index = np.nonzero(np.abs(half) >= level)[0]
    if index.size == 0:
        raise ModelError("the latch nodes never part, so no offset instant is found")
    return float(time[index[0]])


# ladder alone, code pins from ideal levels
LADDER_FIXTURE = """
vsup vdd 0 {vdd}
vground vss 0 0
vsrc_ref vref 0 {vref}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
xladder vref code0 code1 code2 code3 code4 ref vdd vss ladder
"""


def tap_voltages(corner):
    """The 32 thresholds at the ladder output, one operating point a code."""
    deck = corner.preamble("ladder taps") + LADDER_FIXTURE
    control = [".control"]
    for code in range(32):
        for bit in range(5):
            level = corner.vdd if code >> bit & 1 else 0.0
            control.append(f"alter vcode{bit} dc = {level:.6g}")
        control += ["op", f"let tap = v(ref)", f"echo \"tap{code} = $&tap\""]
    control += [".endc", ".end"]
    figures = spice.run(corner, f"taps_{corner.name}", deck + "\n".join(control) + "\n",
                        expect=[f"tap{code}" for code in range(32)])
    return [figures[f"tap{code}"][-1] for code in range(32)]


def ladder_string(corner):
    """The string's resistors from vss to vref, as (name, width, length), and the index of
    the resistor just below each tap."""
    text = corner.netlist.read_text()
    resistors = [device for device in netlist.devices(text, "ladder", ("rppd",))]
    node, used, chain, below = "vss", set(), [], {}
    while node != "vref":
        step = [device for device in resistors if device.name not in used
                and node in device.nodes[:2] and "held" not in device.nodes[:2]]
        if len(step) != 1:
            raise ModelError(f"the ladder string branches or ends at {node}")
        device = step[0]
        used.add(device.name)
        node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
        chain.append((device.name, device.parameters["w"], device.parameters["l"]))
        if node.startswith("tap"):
            below[int(node[3:])] = len(chain)
    if sorted(below) != list(range(32)):
        raise ModelError("the ladder string does not pass taps 0 to 31")
    return chain, [below[code] for code in range(32)]


# mux alone with the rails behind the source impedance
MUX_FIXTURE = """
vsup vdd 0 {vdd}
vground vss 0 0
vrail0 railsrc0 0 0
vrail1 railsrc1 0 0
vrail2 railsrc2 0 0
vrail3 railsrc3 0 0
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc1 rail1 {rsrc}
rsrc2 railsrc2 rail2 {rsrc}
rsrc3 railsrc3 rail3 {rsrc}
vsel0 sel0 0 0
vsel1 sel1 0 0
ven en 0 {vdd}
xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd vss mux4
"""


def channel_errors(corner, levels):
    """Sense minus selected rail for each channel and level, the off rails at vss and at vdd."""
    deck = corner.preamble("mux channel errors") + MUX_FIXTURE
    control = [".control"]
    labels = []
    for channel in range(4):
        control += [f"alter vsel0 dc = {corner.vdd if channel & 1 else 0:.6g}",
                    f"alter vsel1 dc = {corner.vdd if channel & 2 else 0:.6g}"]
        for index, level in enumerate(levels):
            for side, off in (("low", 0.0), ("high", corner.vdd)):
                for rail in range(4):
                    value = level if rail == channel else off
                    control.append(f"alter vrail{rail} dc = {value:.6g}")
                label = f"shift_{channel}_{index}_{side}"
                labels.append((channel, index, side, label))
                control += ["op", f"let {label} = v(sense) - {level:.6g}",
                            f"echo \"{label} = $&{label}\""]
    control += [".endc", ".end"]
    figures = spice.run(corner, f"channels_{corner.name}", deck + "\n".join(control) + "\n",
                        expect=[label for *_, label in labels])
    errors = [[{} for _ in levels] for _ in range(4)]
    for channel, index, side, label in labels:
        errors[channel][index][side] = figures[label][-1]
    return errors


NOISE_FIXTURE = """
vsup vdd 0 {vdd}
vground vss 0 0
isrc_bias vdd ibias {ibias}

* clock pins held in evaluation, current reuse on
vclk clk 0 0
vclkb clkb 0 {vdd}
vclkbnew clkbnew 0 0

* noiseless sources, so only the comparator's own noise is referred to its input
vinp srcp 0 dc {vcm} ac 1
vinn srcn 0 {vcm}
rsrcp srcp inp {rsrc} noisy=0
rsrcn srcn inn {rsrc} noisy=0
xcmp inp inn clk clkb clkbnew ibias outp outn vdd vss comparator

* The PA2 outputs are held low through noiseless resistors, as early in an evaluation,
* so the noise read across them is that of the current they integrate.
vhold hold 0 {hold}
rhold1 xcmp.charge1 hold {rhold} noisy=0
rhold2 xcmp.charge2 hold {rhold} noisy=0

* a PA1 load alone, to show that the kit's poly resistor makes noise
xrcheck rnode 0 0 rppd w=0.5u l=28u
icheck 0 rnode dc 0 ac 1
ccheck rnode 0 10f
"""


def preamplifier_noise(corner, vcm, hold=0.3, rhold=2000.0):
    """Output noise of PA1 and PA2 at their evaluation bias, with the gain from inp.

    KLU is switched off because it breaks .noise.
    """
    name = f"noise_{corner.name}_{vcm:g}".replace(".", "p")
    deck = corner.preamble(f"preamplifier noise at {vcm} V")
    deck += f".param vcm={vcm} hold={hold} rhold={rhold}\n" + NOISE_FIXTURE
    control = [".control", "option sparse", "op",
               "ac lin 1 1e3 1e3",
               "let gain = mag(v(xcmp.charge1) - v(xcmp.charge2))",
               "let check_resistance = mag(v(rnode))",
               "echo \"gain = $&gain\"", "echo \"check_resistance = $&check_resistance\"",
               "noise v(xcmp.charge1,xcmp.charge2) vinp dec 20 1e3 1e11",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}_comparator.txt onoise_spectrum",
               "noise v(rnode) icheck dec 5 1e3 1e6",
               "setplot noise3", f"wrdata {name}_resistor.txt onoise_spectrum",
               ".endc", ".end"]
    figures = spice.run(corner, name, deck + "\n".join(control) + "\n",
                        expect=["check_resistance", "gain"])
    folder = corner.directory / "model"
    _, comparator = read_wrdata_named(folder / f"{name}_comparator.txt", "frequency")
    _, resistor = read_wrdata_named(folder / f"{name}_resistor.txt", "frequency")
    return {"vcm": vcm, "frequency": comparator[:, 0], "output_density": comparator[:, 1],
            "gain": figures["gain"][-1], "check_resistance": figures["check_resistance"][-1],
            "check_density": float(resistor[0, 1]), "temperature": corner.temp}


def read_wrdata_named(path, first):
    """A wrdata table whose first column is first (frequency for noise)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or lines[0][0].lower() != first:
        raise ModelError(f"{path} is not a table of {first}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    return lines[0], data


def monitor_preamble(corner, title, code, channel=0, rsrc=None):
    """A deck of the whole monitor with the benches' own fixture, at one code and channel."""
    deck = corner.preamble(title)
    deck += f".include {corner.root / 'spice/droop_monitor.spice'}\n"
    deck += f".param code={code} channel={channel}\n"
    if rsrc is not None:
        deck += f".param rsrc={rsrc:.6g}\n"
    for name in ("fixture.inc", "fixture_monitor.inc"):
        path = corner.root / "benches" / name
        try:
            text = path.read_text()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        text = "\n".join(line for line in text.splitlines()
                         if not line.strip().lower().startswith(".include"))
        deck += text + "\n"
    deck += "vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})\n"
    return deck


def kickback_run(corner, code, rsrc, stop=60e-9):
    """Sense, rail, ref and clock of the whole monitor 1 mV above a threshold, at one source
    impedance."""
    deck = monitor_preamble(corner, f"kickback at {rsrc:g} Ohm", code, rsrc=rsrc)
    deck += f"vrail railsrc0 0 {{0.651+0.01*code}}\n"
    deck += "vidle1 railsrc1 0 0.9\nvidle2 railsrc2 0 0.9\nvidle3 railsrc3 0 0.9\n"
    name = f"kickback_{corner.name}_{rsrc:g}"
    control = [".control", "save v(xdut.sense) v(railsrc0) v(xdut.ref) v(clk)",
               f"tran 20p {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(xdut.sense) v(railsrc0) v(xdut.ref) v(clk)",
               ".endc", ".end"]
    spice.run(corner, name, deck + "\n".join(control) + "\n")
    names, data = read_wrdata(corner.directory / "model" / f"{name}.txt")
    return {"rsrc": rsrc, "names": names, "data": data}


def trip_search(corner, code, channel=0):
    """Falling trip point of the whole monitor: a coarse search, then a fine ramp in one direction.

    Returns the rail at the start of the first evaluation that tripped and at the one before.
    """
    deck = monitor_preamble(corner, f"trip search at code {code}", code, channel)
    deck += """.param tstart={4*tper}
.param vpre={0.65+0.01*code} vbegin={0.65+0.01*code} vend={0.65+0.01*code} tramp={20*tper}
vramp railsrc0 0 pwl(0 {vpre} {tstart} {vpre} {tstart+100p} {vbegin} {tstart+tper} {vbegin}
+ {tstart+tper+tramp} {vend})
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9
"""
    tper = corner.tper
    half = corner.vdd / 2
    threshold = 0.65 + 0.01 * code
    # Five one-cycle runs with the rail held halve a 64 mV bracket about the threshold, so
    # the trip point ends between two levels 2 mV apart.
    control = [".control", "save v(trip) v(railsrc0)",
               f"set below = {threshold - 0.032:.6g}", f"set above = {threshold + 0.032:.6g}",
               "repeat 5",
               "let value = ($below + $above)/2", "set trial = $&value",
               "alterparam vpre = $trial", "alterparam vbegin = $trial",
               "alterparam vend = $trial", "reset",
               f"tran 200p {tper:.6g}",
               f"meas tran tripped find v(trip) at={0.95 * tper:.6g}",
               f"if tripped > {half:.6g}", "set below = $trial", "else", "set above = $trial",
               "end", "end",
               # The fine ramp covers the bracket with 1 mV to spare on either side.
               "let vbegin = $below + 3m", "let vend = $below - 1m",
               f"let tramp = {16 * tper:.6g}",
               "alterparam vpre = $&vbegin", "alterparam vbegin = $&vbegin",
               "alterparam vend = $&vend", "alterparam tramp = $&tramp", "reset",
               f"tran 200p {22 * tper:.6g}",
               f"meas tran ttrip when v(trip)={half:.6g} rise=1 from={5 * tper:.6g}",
               f"let tedge = {tper / 2:.6g} + {tper:.6g}*floor((ttrip - {tper / 2:.6g})/{tper:.6g})",
               "let tbefore = tedge - " + f"{tper:.6g}",
               "meas tran vtrip find v(railsrc0) at=$&tedge",
               "meas tran vbefore find v(railsrc0) at=$&tbefore",
               "echo \"vtrip = $&vtrip\"", "echo \"vbefore = $&vbefore\"",
               ".endc", ".end"]
    name = f"trip_{corner.name}_code{code}"
    figures = spice.run(corner, name, deck + "\n".join(control) + "\n",
                        expect=["vtrip", "vbefore"])
    return figures["vtrip"][-1], figures["vbefore"][-1]


def latency_run(corner, code, trip_point, overdrives, cycles=6):
    """Trip of the whole monitor with the rail a square wave of each overdrive about its trip
    point, one level a cycle for some cycles each, as in the latency bench; returns the
    waveform table and the instants of the last step below the trip point of each overdrive."""
    tper = corner.tper
    points, steps = [], []
    for index, overdrive in enumerate(overdrives):
        for cycle in range(cycles):
            # each step lands 1 ns into a reset phase, ahead of the evaluation it is timed from
            step = ((index * cycles + cycle) + 1) * tper + 1e-9
            level = trip_point + (overdrive if cycle % 2 == 0 else -overdrive)
            points += [(step, points[-1][1] if points else level), (step + 100e-12, level)]
            if cycle % 2:
                last = step
        steps.append(last)
    points.insert(0, (0.0, points[1][1]))
    stop = (len(overdrives) * cycles + 1) * tper + tper
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    deck = monitor_preamble(corner, f"latency against overdrive at code {code}", code)
    deck += f"vstep railsrc0 0 pwl({pwl})\n"
    deck += "vidle1 railsrc1 0 0.9\nvidle2 railsrc2 0 0.9\nvidle3 railsrc3 0 0.9\n"
    name = f"latency_{corner.name}_code{code}"
    control = [".control", "save v(trip) v(clk) v(railsrc0)", f"tran 20p {stop:.6g}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(clk) v(trip) v(railsrc0)", ".endc", ".end"]
    spice.run(corner, name, deck + "\n".join(control) + "\n")
    names, data = read_wrdata(corner.directory / "model" / f"{name}.txt")
    return names, data, steps


def sampled_offsets(corner, vcm, instant, slope, seeds, rounds=6, linear=0.05):
    """Offsets of mismatch samples of the comparator (the kit's own draws, one a seed), each
    found by secant steps on the input difference until the latch difference at the offset
    instant is small enough to be linear."""
    stop = instant + 50e-12
    offsets = []
    for seed in seeds:
        header = corner.mismatch_header(seed)
        deck = corner.preamble(f"comparator offset, mismatch sample {seed}", header)
        deck += f".param vcm={vcm}\n" + COMPARATOR_FIXTURE
        # Values that must outlive a tran are kept in variables, since each run makes a new
        # plot. The first step uses the nominal slope, later ones the secant of the last two.
        control = [".control", "save v(xcmp.node1) v(xcmp.node2)",
                   "set trial = 0", "set last_trial = 0", "set last_metric = 0",
                   f"set nominal = {slope:.6g}", "set slope = $nominal", "set round = 0",
                   f"repeat {rounds}",
                   "let half = $trial/2",
                   "alter vhalfp dc = $&half", "alter vhalfn dc = $&half",
                   f"tran 10p {stop:.6g} 0 50p",
                   f"meas tran node1 find v(xcmp.node1) at={instant:.6g}",
                   f"meas tran node2 find v(xcmp.node2) at={instant:.6g}",
                   "let metric = node1 - node2",
                   "let secant = $slope",
                   "if $round > 0",
                   "let delta = $trial - $last_trial",
                   "if abs(delta) > 1e-7",
                   "let secant = (metric - $last_metric)/delta",
                   "end",
                   "end",
                   "if secant/$nominal < 0.1",
                   "let secant = $nominal",
                   "end",
                   "set slope = \"$&secant\"",
                   "let value = $trial - metric/secant",
                   "set last_trial = \"$trial\"",
                   "set last_metric = \"$&metric\"",
                   "set trial = \"$&value\"",
                   "let next = $round + 1",
                   "set round = \"$&next\"",
                   # Further rounds move the offset by less than the secant's own 0.1 uV floor.
                   "let step = abs(metric/secant)",
                   "if step < 1e-7",
                   "break",
                   "end",
                   "end",
                   "echo \"offset = $last_trial\"", "echo \"residual = $last_metric\"",
                   ".endc", ".end"]
        name = f"offset_sample_{corner.name}_{seed}"
        figures = spice.run(corner, name, deck + "\n".join(control) + "\n",
                            expect=["offset", "residual"])
        if abs(figures["residual"][-1]) > linear:
            raise ModelError(f"mismatch sample {seed} left {figures['residual'][-1]:.3g} V on the "
                             "latch, outside its linear range, so its offset is not trusted")
        offsets.append(figures["offset"][-1])
    return offsets
