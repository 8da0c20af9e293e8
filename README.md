# Pepper-trip

Pepper-trip is a clocked rail-droop monitor IP for IHP SG13G2. Once per
200 MHz cycle it tells whether one of four sense points on a processor core
rail is below a programmed threshold between 0.650 and 0.960 V. The sense
point is picked by a transmission-gate mux, the threshold is a tap of an rppd
string fed from a 1.0 V reference, and the decision is made by a
two-preamplifier comparator with adaptive current reuse (ACR), ported from the
65 nm design of "An Energy-efficient and High-speed Dynamic Comparator for
Low-noise Applications" (Satapathy and Kaur, 2023, section 2) to sg13_lv MOS.
An SR latch holds each decision for the logic. The IP runs from 1.08 to
1.32 V at -40 to 125 C and has no trim.

```
 rail0..3 --1k--> [mux4] ---- sense ----> inp +------------+ outp +----------+
 sel[1:0], en --> [    ]                      | comparator |----->| sr_latch |--> trip, tripb
                                              | PA1 PA2 RL |      |          |
 vref ---------> [ladder] ---- ref -----> inn |    ACR     |----->+----------+
 code[4:0] ----> [string, tree, hold cap,]    +------------+ outn
                 [replica sense path     ]       ^ clk clkb clkbnew   ^ ibias (10 uA)
 clk (200 MHz) -> [phase_gen] -------------------+
```

## Results

Every figure below comes from the clean-clone CI run (`.ci/run` with an
empty HOME, which calls `make test`) on commit 68f28a5, at the four locked
corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast
(ff, 1.32 V, 125 C, bcs passives) and hot_low (ff, 1.08 V, 125 C, wcs
passives). Each shows the worst value over its corners and codes or channels.
"Extracted" means that the comparator and phase_gen were simulated from their
extracted layouts, with mux4, ladder and sr_latch as schematics (only the
core is drawn). The verdict of `signoff run signoff/pepper_trip.toml` was
SIGNOFF OPEN: every row that fails is on the open list. Every value of the
run is in `doc/results.rst` (`make results`).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Latency, 5 mV overdrive, 1.2 V | 1.5 ns (stretch 0.8 ns) | 0.929 ns | slow, code 0 | extracted | met, stretch missed |
| Latency at the corner supply (own row) | 2.2 ns | 1.113 ns | slow, code 0 | extracted | met |
| Kickback at the mux output, rail 1 mV above the threshold | 10 mV (stretch 5 mV) | 0.63 mV | hot_low, code 31 | extracted | met, stretch met |
| Offset sigma, 50 samples | 5 mV | 3.39 mV | typ, 0.80 V | extracted | met |
| Offset sigma at 0.65 and 0.96 V, 20 samples (own row) | 5 mV | 3.45 mV | typ, 0.96 V | extracted | met |
| Offset sigma at 0.96 V, hot_low, 20 samples (own row) | 5 mV | 3.90 mV | hot_low, 0.96 V | extracted | met |
| Systematic offset, nominal devices (reported) | | 0.25 mV | every corner, 0.65 to 0.96 V | extracted | reported |
| PA1 drain time constant (own row) | 0.25 ns | 0.246 ns | slow, drain2 | extracted | met |
| Systematic trip error | +/-10 mV | +1.0 mV | fast, code 0 | extracted | met |
| Tap error of the ladder (own row) | +/-2 mV | +0.42 mV | fast | schematic | met |
| Off-channel error | +/-1 mV | -0.27 mV | fast | extracted | met |
| Supply current, string excluded | 0.3 mA | 0.178 mA | typ | extracted | met |
| Trip window | 25 mV | 14.37 mV | fast | model | met |
| Model against transistors at midscale | +/-3 mV | +0.18 mV | typ | model, extracted | met |
| Trip faults of the whole monitor, with deep droops | 0 | 0 | every corner and channel | extracted | met |
| Logic bench failures, unknowns after reset | 0 | 0 and 0 | no corner | Icarus | met |
| Setup and hold slack, 5% derate | at least 0 | 0.257 ns, 0.1303 ns | slow, fast | OpenROAD flow | met |
| Route violations | 0 | 0 | | OpenROAD flow | met |
| Wrong captures under the logic (own row) | 0 | 0 of 99 | every corner | extracted, d_cosim | met |
| Power-up, wrong or unsettled captures after the reset mask (own rows) | 0 | 0 | every corner, three cases | extracted | met |
| Ref after a rail move, droop bench (own row) | 2 mV | 1.86 mV | hot_low, code 31 | extracted | met |
| First decision after a fast droop (own row) | 0 | 4 | every corner, code 0 | extracted | missed, out of reach, listed |
| The same falls 1.5 ns after the crossing (own row) | 0 | 0 | every corner | extracted | met |
| Falls with 3 and 10 ns edges (own row) | 0 | 1 | code 0 at typ, slow and hot_low | extracted | missed, listed |
| Latency gained by the current reuse (own row) | at least 0 | +0.71 ps | slow, 0.96 V | extracted | met |

The kickback row holds the selected rail 1 mV above the threshold. With the
rail at 1.1 V the sense node sits up to 2.42 mV from it, most of that a
steady drop, and at 0.5 V within 0.65 mV (kickback bench, `signoff sim` on
commit f721fc5, extracted core, outside CI, set out under Results in the
datasheet).

The drawn core alone (`signoff run signoff/core.toml`, same CI run) has no
DRC error, matches its schematic in LVS, and passes its own latency row at
the four corners (1.032 ns worst, slow, SIGNOFF PASS). The comparator is
3423 um2 and phase_gen 1293 um2. All four planted faults are caught: the
unit of the wrong length in the ladder moves the tap row to 25.4 to 26.3 mV,
the capture mask one cycle short fails 17 checks of the logic bench, the mux
shunts gated by the wrong polarity give -252.4 mV of off-channel error, and
the PA1 inputs crossed in the layout script fail LVS. The CI run took
17.9 minutes and 137.9 CPU-minutes on eight cores, inside the 25 minutes and
150 CPU-minutes aimed at.

The monitor bench, with deep droops to 0.70 and 0.50 V that return to 11 mV
above the threshold, has no wrong or late decision on any channel at any
corner. The first decision 0.5 ns after the fastest falls is still missed at
codes 0 and 31, and so is the 3 ns fall at code 0. The schematic core misses
the same evaluations, so the sense path through the mux owns them, and every
one of them is caught 1.5 ns after. The open items, with the reason for
each, are listed in `signoff/pending`. The crossings of the corners
(`make crossings` on commit bb53806, extracted core, `doc/crossings.rst`)
hold every row that the corners hold, with no wrong or late decision of the
monitor bench, except drain2's time constant, which reaches 0.255 ns at two
ss crossings against 0.25 ns. It is listed, with the fast-droop and
slow-edge rows that miss there as at the corners.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, built from the
kit's sg13_lv MOS, rppd resistors and MIM capacitors, except the ladder,
whose very regular netlist is typed out by `spice/ladder.py`.
`spice/droop_monitor.spice` only wires them together.

| Block | File | Content |
|---|---|---|
| mux4 | `spice/mux4.spice` | four T-switch channels, 2-to-4 decoder with enable |
| ladder | `spice/ladder.spice` (generated by `spice/ladder.py`) | 100 rppd units of 0.27 kOhm, 5-level switch tree, replica of the sense path, 3.5 pF hold cap on ref |
| comparator | `spice/comparator.spice`, drawn by `layout/core.py` | continuous NMOS preamplifier (PA1), clocked PMOS preamplifier (PA2), latch, current-reuse copies |
| phase_gen | `spice/phase_gen.spice`, drawn by `layout/core.py` | clk and clkb with matched edges, clkbnew 0.25 ns late on the falling edge (typ) |
| sr_latch | `spice/sr_latch.spice` | NOR latch with output buffers |
| droop_ctrl | `rtl/droop_ctrl.sv` | control logic: code and channel registers, break-before-make channel change, capture masks, droop output, sticky flag and event count |

The comparator and phase_gen are drawn with klayout.db and the kit's PCells.
`make layout` writes their GDS into `build/layout/`, and every bench of
`signoff/pepper_trip.toml` simulates their extracted netlists. The layouts
are shown in `doc/layout_comparator.png` and `doc/layout_phase_gen.png`
(written by `layout/png.py`).

In the published comparator the copied PA2 current lifts latch nodes that
reset to ground. Here the latch nodes are preset high and regenerate by
pulling down, because both published nodes rise before the decision and
would set and reset the SR latch at once. Copied current fed into such nodes
slows their fall, so each copy is switched onto the latch input gate of its
own side (charge1, charge2) 0.25 ns after the edge. The `acr` bench compares
this with the switches held open by a kit tie cell.

There is no feedback amplifier and no self-biased block: every bias is
mirrored from the ibias pin. Stability and start-up rows therefore do not
apply.

The control logic is synthesisable SystemVerilog. Its self-checking bench
(`tb/`, Icarus Verilog) drives it against a behavioural model of the monitor
and a reference model of the expected outputs, and a reset test fails on any
unknown output. `flow/run.py` takes it through the kit's stock OpenROAD flow
(ihp-sg13g2) and times it at the slow and fast corners with a 5% derate. The
`cosim` bench runs the transistor monitor under the logic, compiled by Icarus
inside ngspice's d_cosim, through reset, a channel change and a full-scale
code change with the real masks.

The error model (`model/`, numpy and scipy) simulates its own blocks at the
corner being judged through the netlists that `signoff` hands it: the 32 tap
voltages, the mux's steady error per channel, the comparator offset as a sum
of each device's offset sensitivity times the kit's mismatch coefficient at
0.65, 0.80 and 0.96 V, a noise estimate from `.noise` of the preamplifiers,
kickback against source impedance, latency against overdrive and one trip
search of the whole monitor. From these it gives trip-probability curves for
every code and channel, the trip window and its midscale trip point against
the transistors'. The datasheet is `doc/datasheet.rst`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rail0 to rail3 | input | 0.5 to 1.1 V | sense points, each seen through about 1 kOhm |
| sel1, sel0 | input | CMOS | channel select |
| en | input | CMOS | mux enable, low opens every channel |
| code4 to code0 | input | CMOS | threshold 0.650 V + 10 mV x code |
| vref | input | 1.0 V | reference for the string, which draws about 37 uA from it with vdd up; raise it with vdd or after it (see below) |
| ibias | input | 10 uA | bias current into the comparator |
| clk | input | CMOS | 200 MHz clock, high is reset, the falling edge starts a decision |
| trip, tripb | output | CMOS | trip is high while the last decision found the rail below the threshold |
| vdd, vss | supply | 1.08 to 1.32 V | |

Power-up order. vref must rise with vdd or after it. While vdd is at 0 V the
tap junctions of the ladder's switch tree conduct into its n-wells, so a vref
that is already up supplies 62.5 to 268.6 uA (slow to fast) on top of the
string's 34 to 41 uA until vdd rises: 124.1 uA at typ, 62.5 uA at slow,
268.6 uA at fast and 232.3 uA at hot_low in the clean-clone CI run on commit
318878c (powerup_vref_well_current_ua, extracted core). A reference that
cannot supply about 309 uA (fast) must therefore wait for vdd. Either order leaves
the monitor right once the logic's reset mask ends (powerup_faults).

## Running it

The project needs the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with its Icarus link for d_cosim, Icarus Verilog, Yosys (with
read_slang), OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), KLayout with the kit's PCell library, Python 3 with numpy,
scipy, matplotlib, pytest and klayout, GNU make, and the sign-off tool `signoff`,
which runs the benches at every corner, checks DRC, LVS and extraction of
the drawn cells, and judges each figure against the specification. On a
fresh machine:

```
make sim     # the whole monitor through its droop events at typical, all four channels
make test    # what CI runs: pytest, the layout, our rule script, then signoff run on every configuration in signoff/
```

`make bench BENCH=latency CORNER=slow` runs one bench at one corner. Every
run writes to `build/`, which is never committed.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`, which CI prints after each run.

Longer runs are make targets outside CI. Each writes a generated table into
`doc/`, failures too:

| Target | Table | What it runs |
|---|---|---|
| `make crossings` | `doc/crossings.rst` | every bench at the six crossings of process, supply, temperature and passives that the sign-off corners leave out, on the extracted core |
| `make crossings-model` | `doc/crossings_model.rst` | the model bench alone at the six crossings, on the extracted core |
| `make source-impedance` | `doc/source_impedance.rst` | trip bench at code 15 with the rail source at 500 Ohm and 2 kOhm |
| `make offset-corners` | `doc/offset_corners.rst` | 20 mismatch samples at 0.65 and 0.96 V at slow and fast |
| `make spread` | | 20 mismatch samples of the whole monitor's falling trip point at hot_low at codes 23 and 31, beside the model's sigma there |
| `make settle` | `doc/settle.rst` | reference settling from an empty hold cap and after a full-scale code step |
| `make layout-png` | `doc/layout_*.png` | pictures of the drawn cells |
| `make netlists` | `spice/ladder.spice` | the generated ladder netlist |
| `make curves` | `doc/*.png` and tables in `build/curves` | the model at the four corners: trip-probability tables of all 32 codes and 4 channels, and the datasheet's plots |
| `make stack` | `doc/stack.rst` | operating point of every comparator device at slow, fast and hot_low, in reset and in evaluation, and the PA1 pair's headroom at every corner and crossing (schematic) |
| `make energy` | `doc/energy.rst` | energy a decision by block, with each block on its own supply |
| `make mux-table` | `doc/mux_sizing.rst` | mux on-resistance at slow and off-channel leakage at fast |
| `make logic` | | the logic bench and the reset test in Icarus |
| `make flow` | | the logic through the stock OpenROAD flow, timed at slow and fast |
| `make results` | `doc/results.rst` | no run: every row and value of the last `signoff run` on `signoff/pepper_trip.toml` |

## Documents

- `doc/results.rst`: every row and value of the CI run that the results above come from.
- `doc/datasheet.rst`: the design, pins, results over corners and crossings, main curves, the port from 65 nm, stack, energy and mux tables, masks and every unmet row.
- `doc/design_review.rst`: faults found in the plan and in the built circuit, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures with cause and fix, attempts at missed limits, and deck times.
