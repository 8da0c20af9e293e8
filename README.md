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

Every figure below comes from one `signoff run signoff/pepper_trip.toml` on
the tree of commit 1641c0b, on the schematic (no block is drawn or extracted
yet), at the three locked corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). Each shows
the worst value over its corners and codes or channels. Rows that the
specification sets on the extracted core are still judged on the schematic.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Latency, 5 mV overdrive, 1.2 V | 1.5 ns (stretch 0.8 ns) | 0.751 ns | slow, code 0 | schematic | met, stretch met |
| Kickback at the mux output | 10 mV (stretch 5 mV) | 1.33 mV | fast, code 0 | schematic | met, stretch met |
| Offset sigma, 50 samples | 5 mV | 3.71 mV | typ, 0.80 V | schematic, mismatch | met |
| Offset sigma at 0.65 and 0.96 V, 20 samples (own row) | 5 mV | 3.39 mV | typ, 0.96 V | schematic, mismatch | met |
| Systematic trip error | +/-10 mV | +1.13 mV | fast, code 0 | schematic | met |
| Off-channel error | +/-1 mV | -0.31 mV | fast | schematic | met |
| Supply current, string excluded | 0.3 mA | 0.127 mA | typ | schematic | met |
| Trip faults of the whole monitor | 0 | 0 | every corner and channel | schematic | met |
| First decision after a fast droop (own row) | 0 | 3 | code 0, every corner | schematic | missed, open |
| Trip window | 25 mV | | | model | model not built |
| Model against transistors at midscale | +/-3 mV | | | model | model not built |
| Logic bench, reset test, flow slack and routing | 0 | | | | logic not built |
| Mux on-resistance at mid-rail (reported) | | 1.61 kOhm at 0.65 V | slow | schematic | reported |

The PA1 common source moves by at most 3.1 mV and each PA1 drain by at most
40 mV between phases (kickback bench, same run), well inside the 30 mV and
0.3 V that keep the gate charge under 1 fC an edge. The open items, with the
reason for each, are listed in `signoff/pending`.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, built from the
kit's sg13_lv MOS, rppd resistors and MIM capacitors.
`spice/droop_monitor.spice` only wires them together.

| Block | File | Content |
|---|---|---|
| mux4 | `spice/mux4.spice` | four T-switch channels, 2-to-4 decoder with enable |
| ladder | `spice/ladder.spice` | 100 rppd units, 5-level switch tree, 5 pF hold cap, replica of the sense path |
| comparator | `spice/comparator.spice` | continuous NMOS preamplifier (PA1), clocked PMOS preamplifier (PA2), latch, ACR copies |
| phase_gen | `spice/phase_gen.spice` | clk and clkb with matched edges, clkbnew 0.25 ns late on the falling edge |
| sr_latch | `spice/sr_latch.spice` | NOR latch with output buffers |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rail0 to rail3 | input | 0.5 to 1.1 V | sense points, each seen through about 1 kOhm |
| sel1, sel0 | input | CMOS | channel select |
| en | input | CMOS | mux enable, low opens every channel |
| code4 to code0 | input | CMOS | threshold 0.650 V + 10 mV x code |
| vref | input | 1.0 V | reference for the string, which draws about 10 uA from it |
| ibias | input | 10 uA | bias current into the comparator |
| clk | input | CMOS | 200 MHz clock, high is reset, the falling edge starts a decision |
| trip, tripb | output | CMOS | trip is high while the last decision found the rail below the threshold |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Running it

The project needs the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45, Python 3 with numpy, scipy, matplotlib and pytest, GNU make, and
the sign-off tool `signoff`, which runs the benches at every corner and
judges each figure against the specification. On a fresh machine:

```
make sim     # the whole monitor through its droop events at typical, all four channels
make test    # what CI runs: pytest, then signoff run on every configuration in signoff/
```

`make bench BENCH=latency CORNER=slow` runs one bench at one corner. Every
run writes to `build/`, which is never committed.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`, which CI prints after each run.

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures with cause and fix, and attempts at missed limits.
