Pepper-trip datasheet
=====================

Pepper-trip watches one of four sense points on a processor core rail and
tells, once per 200 MHz cycle, whether the rail is below a programmed
threshold between 0.650 and 0.960 V. It is built on IHP SG13G2 from sg13_lv
MOS, rppd resistors and MIM capacitors, runs from 1.08 to 1.32 V at -40 to
125 C and has no trim, so every error below is untrimmed.

Design
------

The sense point is picked by a transmission-gate mux (mux4). Each channel is
a T-switch, two transmission gates in series whose middle node is grounded
while the channel is off, so the three off rails leak little into the sense
node. The threshold comes from a string of 100 equal rppd units of about
0.27 kOhm fed from the 1.0 V reference (65 units below tap 0, one unit a 10 mV
step, four above tap 31) through a five-level switch tree. The tree output
leads through a replica of the sense path (a 1 kOhm rppd and an always-on
copy of a mux channel) to ref, the comparator's inn, which carries a 3.5 pF
MIM hold cap. The cap takes the charge that PA1's inn device draws and gives
back when a deep droop drives PA1 into overload, so ref stays within 2 mV of
its tap at the next evaluation.

The comparator is the two-preamplifier design with adaptive current reuse
(ACR) of "An Energy-efficient and High-speed Dynamic Comparator for Low-noise
Applications" (Satapathy and Kaur, 2023, section 2), ported from 65 nm:

* PA1, an NMOS pair on a 60 uA tail mirrored from the 10 uA ibias pin into
  15 kOhm rppd loads, with PMOS bleeds mirrored from the same pin carrying
  most of each side's current (gain 3.1 to 6.4 over the corners and
  crossings). Unlike the published PA1 it is biased continuously, so its
  input pair keeps one operating point in both clock phases and moves almost
  no gate charge into the 1 kOhm source.
* NMOS source followers that lower the PA1 outputs by 0.44 to 0.6 V into the
  PA2 gates.
* PA2, a clocked PMOS pair whose outputs (charge1, charge2) are cleared to
  ground while the clock is high and charge at rates set by PA1 once it falls.
* A regenerative latch whose nodes are preset high and pulled down by NMOS
  input devices on charge1 and charge2, read through inverters so that both
  outputs stay low until a decision.
* The ACR: PMOS copies of the PA2 devices, switched by clkbnew 0.25 ns
  (typical) after the falling edge onto the latch input gate of their own
  side.

The clock-phase generator (phase_gen) makes clk and clkb with matched edges
and the delayed clkbnew from the bench clock, with an rppd and MIM stage
setting most of the delay. An SR latch (sr_latch) holds each decision on
trip and tripb for the logic. A clock high is the reset phase, and each
falling edge starts an evaluation whose result is captured by the logic on
the next rising edge.

The control logic (rtl/droop_ctrl.sv) registers the code and channel
requests and drives code, sel and en. A channel change drops en on one
rising edge, moves sel on the next and raises en on the third, so two
channels are never on together. Captures of trip are thrown away while en
was low, for two more cycles after en rises, for 112 cycles after a code
change and for 180 cycles after reset. The captures that count drive a
registered droop output, a sticky flag and an 8-bit saturating count of droop
onsets.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rail0 to rail3
     - input
     - 0.5 to 1.1 V
     - sense points, each seen through about 1 kOhm
   * - sel1, sel0
     - input
     - CMOS
     - channel select
   * - en
     - input
     - CMOS
     - mux enable, low opens every channel
   * - code4 to code0
     - input
     - CMOS
     - threshold 0.650 V + 10 mV x code
   * - vref
     - input
     - 1.0 V
     - reference for the string, which draws about 37 uA from it with vdd
       up, and up to 309 uA in all while vdd is at 0 V (power-up order below)
   * - ibias
     - input
     - 10 uA
     - bias current, sunk by the comparator's NMOS diode
   * - clk
     - input
     - CMOS
     - 200 MHz clock, high is reset, the falling edge starts a decision
   * - trip, tripb
     - output
     - CMOS
     - trip is high while the last decision found the rail below the threshold
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

Power-up order
~~~~~~~~~~~~~~

vref should rise with vdd or after it. While vdd is at 0 V the PMOS switches
of the ladder's tree have their n-wells at 0 V, so the tap junctions conduct
and a vref that is already up feeds the n-wells through them. Measured as the
current that vref supplies over the last 100 ns before vdd rises, less the
string's own current once vdd is up, this is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extra vref current before vdd (uA)
     - String current with vdd up (uA)
   * - typ
     - 124.1
     - 37.2
   * - slow
     - 62.5
     - 34.2
   * - fast
     - 268.6
     - 40.5
   * - hot_low
     - 232.3
     - 34.0

Both columns are from the clean-clone CI run on commit 318878c (case 1 of
the power-up bench, powerup_vref_well_current_ua and the string current that
its post script prints, extracted core). A reference that comes up first
must therefore supply about 309 uA at fast until vdd is up. The junctions
grew with the tree PMOS, which are twice as wide as in the first ladder, and
feed a string of about a quarter of its first resistance. In either order
the hold cap starts either empty or charged by the tap junctions, and ref is
within 0.5 mV of its tap 149 to 379 ns after vdd has settled, inside the
logic's reset mask of 900 ns (180 cycles). From the first capture that the logic keeps, the
monitor reads a rail 15 mV above or below the threshold right at every corner
(rows powerup_faults and powerup_unsettled_captures, same run).

The control block droop_ctrl sits beside the monitor in the digital domain.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the monitor's 200 MHz clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - code_req, channel_req
     - input
     - 5, 2
     - requested threshold code and channel, registered on each rising edge
   * - clear
     - input
     - 1
     - clears flag and count on the next rising edge
   * - trip
     - input
     - 1
     - the monitor's trip pin
   * - code, sel, en
     - output
     - 5, 2, 1
     - to the monitor's pins, moving just after a rising edge
   * - valid
     - output
     - 1
     - the capture on the next rising edge counts
   * - droop
     - output
     - 1
     - registered capture of trip, forced low while captures are masked
   * - flag
     - output
     - 1
     - sticky, set by droop, cleared by clear
   * - count
     - output
     - 8
     - droop onsets, saturating at 255, cleared by clear


Results
-------

Every figure below is from the clean-clone CI run (``.ci/run`` with an empty
HOME) on commit 68f28a5, signoff run on signoff/pepper_trip.toml at the four
sign-off corners. "Extracted core" means that the comparator and phase_gen
were simulated from their extracted layouts, with mux4, ladder and sr_latch as
schematics (only the core is drawn); signoff's own table labels such runs
"schematic" because three cells are not extracted. Every value of every run
is in Sign-off results. The verdict of that run is SIGNOFF OPEN: every row
that fails is on the pending list. The planted faults were all caught: the
unit of the wrong length in the ladder moves the tap row to 25.4 to 26.3 mV, the
mask one cycle short fails 17 checks of the logic bench, the mux shunts of
the wrong polarity give -252.4 mV of off-channel error, and the PA1 inputs
crossed in the layout script fail LVS of the core (signoff run on
signoff/core.toml, same CI run).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Latency, 5 mV overdrive, 1.2 V
     - 1.5 ns (stretch 0.8 ns)
     - 0.929 ns
     - slow, code 0
     - extracted core
     - met, stretch missed
   * - Latency at the corner's own supply (own row)
     - 2.2 ns
     - 1.113 ns
     - slow, code 0
     - extracted core
     - met
   * - Kickback at the mux output, rail 1 mV above the threshold
     - 10 mV (stretch 5 mV)
     - 0.63 mV
     - hot_low, code 31
     - extracted core
     - met, stretch met
   * - Offset sigma, 50 samples
     - 5 mV
     - 3.39 mV
     - typ, 0.80 V
     - extracted core
     - met
   * - Offset sigma at 0.65 and 0.96 V, 20 samples (own row)
     - 5 mV
     - 3.45 mV
     - typ, 0.96 V
     - extracted core
     - met
   * - Offset sigma at 0.96 V, hot_low, 20 samples (own row)
     - 5 mV
     - 3.90 mV
     - hot_low
     - extracted core
     - met
   * - Systematic offset, nominal devices (reported)
     -  
     - 0.25 mV (one search step)
     - every corner, 0.65, 0.80 and 0.96 V
     - extracted core
     - reported
   * - PA1 drain time constant (own row)
     - 0.25 ns
     - 0.246 ns
     - slow, drain2
     - extracted core
     - met
   * - Systematic trip error
     - +/-10 mV
     - +1.0 mV
     - fast, code 0
     - extracted core
     - met
   * - Tap error of the ladder (own row)
     - +/-2 mV
     - +0.42 mV
     - fast
     - schematic ladder
     - met
   * - Off-channel error
     - +/-1 mV
     - -0.27 mV
     - fast, 125 C
     - extracted core
     - met
   * - Supply current, string excluded
     - 0.3 mA
     - 0.178 mA
     - typ
     - extracted core
     - met
   * - Trip window (systematic plus three sigma)
     - 25 mV
     - 14.37 mV (typ 11.11, slow 10.17, hot_low 13.23)
     - fast
     - model
     - met
   * - Model minus transistors at midscale
     - +/-3 mV
     - +0.184 mV
     - typ
     - model and extracted core
     - met
   * - Trip faults of the whole monitor, with deep droops
     - 0
     - 0
     - every corner and channel
     - extracted core
     - met
   * - Logic bench failures
     - 0
     - 0 (9 cases)
     - no corner
     - logic, Icarus
     - met
   * - Outputs unknown after reset
     - 0
     - 0
     - no corner
     - logic, Icarus
     - met
   * - Setup slack, 5% derate
     - at least 0
     - 0.257 ns
     - slow
     - flow, routed
     - met
   * - Hold slack, 5% derate
     - at least 0
     - 0.1303 ns
     - fast
     - flow, routed
     - met
   * - Route violations
     - 0
     - 0
     -  
     - flow, routed
     - met
   * - Wrong captures under the logic (own row)
     - 0
     - 0 of 99
     - every corner
     - extracted core with the logic in d_cosim
     - met
   * - Power-up, wrong captures after the reset mask (own row)
     - 0
     - 0
     - every corner, three cases
     - extracted core
     - met
   * - Power-up, captures before ref settles (own row)
     - 0
     - 0
     - every corner, three cases
     - extracted core
     - met
   * - Current from vref into the n-wells before vdd (reported)
     -  
     - 268.6 uA
     - fast
     - extracted core
     - reported
   * - Ref after a rail move, droop bench (own row)
     - 2 mV
     - 1.86 mV
     - hot_low, code 31
     - extracted core
     - met
   * - First decision after a fast droop (own row)
     - 0
     - 4
     - every corner, code 0 (3 at code 31)
     - extracted core
     - missed, out of reach, listed
   * - The same falls 1.5 ns after the crossing (own row)
     - 0
     - 0
     - every corner
     - extracted core
     - met
   * - Falls with 3 and 10 ns edges (own row)
     - 0
     - 1
     - code 0 at typ, slow and hot_low
     - extracted core
     - missed, listed
   * - Latency gained by the current reuse (own row)
     - at least 0
     - +0.71 ps
     - slow, 0.96 V
     - extracted core
     - met
   * - Channel change, wrong captures after the third edge (reported)
     -  
     - 0
     - every corner
     - extracted core
     - reported
   * - Mux on-resistance at mid-rail (reported)
     -  
     - 5.92 kOhm (1.75 kOhm worst of 0.65 to 0.96 V)
     - slow, 0.54 V (half the supply)
     - schematic mux
     - reported

The kickback row holds the selected rail 1 mV above the threshold, and the
sense node moves more with the rail far above it. The kickback bench with its
rail at 0.5 and 1.1 V, at codes 0, 15 and 31, the four corners and the six
crossings (signoff sim on commit f721fc5, extracted core, outside CI) gives
at most 0.65 mV at 0.5 V and 2.42 mV at 1.1 V (ff, 125 C, 1.08 V, code 0).
Of the latter, 1.81 mV is a steady drop before the first clock edge, because
at 125 C and 1.08 V the off channels' output PMOS, gated at vdd, leak from a
sense node that high. About that level the node moves at most 1.59 mV (ff,
125 C, 1.32 V, wcs, code 0, read from the waveforms).

Crossings. The sign-off corners leave out six crossings of process, supply,
temperature and passives (ss and ff at -40 and 125 C with the other supply
end, ss at -40 C and 1.08 V with bcs passives, ff at 125 C and 1.08 V with bcs
passives, and ff, 125 C, 1.32 V with wcs passives). Every bench was run once
at each of them with the comparator and phase_gen extracted, and judged
against the same rows (``make crossings`` on commit bb53806, table in Corner
crossings):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - Where
     - Status
   * - Latency, 5 mV overdrive, 1.2 V
     - 1.5 ns
     - 1.006 ns
     - ss, 125 C, 1.08 V, code 0
     - met
   * - Latency at the crossing's own supply
     - 2.2 ns
     - 1.176 ns
     - ss, 125 C, 1.08 V, code 0
     - met
   * - Kickback, rail 1 mV above the threshold
     - 10 mV
     - 0.63 mV
     - ff, 125 C, 1.32 V, wcs, code 31
     - met
   * - Systematic trip error
     - +/-10 mV
     - +1.0 mV
     - ff, 125 C, 1.32 V, wcs, code 0
     - met
   * - Tap error of the ladder
     - +/-2 mV
     - +0.49 mV
     - ff, 125 C, 1.32 V, wcs
     - met
   * - Off-channel error
     - +/-1 mV
     - -0.28 mV
     - ff, 125 C, 1.08 V
     - met
   * - Supply current
     - 0.3 mA
     - 0.196 mA
     - ff, 125 C, 1.32 V, wcs
     - met
   * - Trip window (model)
     - 25 mV
     - 14.60 mV
     - ff, 125 C, 1.08 V
     - met
   * - Model minus transistors at midscale
     - +/-3 mV
     - +0.206 mV
     - ff, 125 C, 1.32 V, wcs
     - met
   * - PA1 drain time constant
     - 0.25 ns
     - 0.255 ns
     - ss, 125 C, 1.08 V (0.254 ns at ss, -40 C, 1.32 V)
     - missed, listed
   * - Trip faults of the whole monitor, with deep droops
     - 0
     - 0
     - every crossing and channel
     - met
   * - Ref after a rail move, droop bench
     - 2 mV
     - 1.77 mV
     - ff, 125 C, 1.08 V, code 31
     - met
   * - Wrong captures under the logic
     - 0
     - 0
     - every crossing
     - met
   * - Power-up, wrong or unsettled captures after the reset mask
     - 0
     - 0 in 18 runs
     - every crossing and case
     - met
   * - Latency gained by the current reuse
     - at least 0
     - 7.28 ps
     - ss, -40 C, 1.08 V, bcs, 0.96 V
     - met
   * - First decision after a fast droop
     - 0
     - 4
     - every crossing, code 0
     - missed, as at the corners
   * - The same falls 1.5 ns after the crossing
     - 0
     - 0
     - every crossing
     - met
   * - Falls with 3 and 10 ns edges
     - 0
     - 1
     - code 0 at three crossings
     - missed, as at the corners

The whole monitor makes no wrong or late decision at any crossing. The
channel change has no wrong capture at any crossing, and every power-up run
goes through with no wrong or unsettled capture.

Main curves
-----------

The curves come from the model bench (``make curves`` on commit bb53806,
which runs it at the four corners with the comparator and phase_gen
extracted, and writes the trip-probability tables of all 32 codes and
4 channels into build/curves). Its trip windows equal those of the CI run.

.. image:: latency_overdrive.png

Latency from the falling clock edge to trip against overdrive, whole monitor
at code 15, with the fit t = t0 - tau ln(v) that the model uses.

.. image:: kickback_impedance.png

Peak kickback at the mux output against the rail source impedance, whole
monitor at code 15, rail 1 mV above the threshold.

.. image:: trip_probability.png

Probability that a capture finds the rail below the threshold, against the
rail minus the programmed threshold, for codes 0, 15 and 31 on channel 0 at
each of the four corners. The width is the offset, tap mismatch and noise of the model, and
the shift from zero is its systematic error.

.. image:: layout_comparator.png

.. image:: layout_phase_gen.png

The drawn comparator (3423 um2) and phase_gen (1293 um2), from layout/core.py
with the kit's PCells (``make layout-png``).

Port from 65 nm
---------------

The published comparator uses 2u/60n input pairs and 1u/60n elsewhere, a
dynamic PA1 whose outputs are precharged to vdd, and a latch whose nodes reset
to ground. None of those sizes was copied. The port keeps the topology of two
preamplifiers of opposite type, a latch fed by the second and current copied
from the second into the latch, and changes the rest as below.

.. list-table::
   :header-rows: 1

   * - Part
     - 65 nm
     - Here (W/L, um)
     - Reason
   * - PA1 pair
     - 2/0.06, clocked tail
     - 12/0.35 in 4 fingers, continuous
     - 4.2 um2 a device gives about 1.9 mV of threshold sigma (kit
       coefficient 3.9 mV um), and a continuous PA1 moves under 1 fC of gate
       charge an edge where a dynamic one moved 10 to 30 fC
   * - PA1 tail
     - 1/0.06, switched
     - 24/1 (six 4/1 units), 60 uA
     - mirrored from ibias; the current sets how fast PA1 leaves overload
       after a fast droop
   * - PA1 loads
     - PMOS precharge
     - rppd 0.5/28, 15 kOhm
     - never switched; the resistance sets the gain
   * - PA1 bleeds
     - none
     - PMOS 9.6/0.3 in 4 fingers from a 4.8/0.3 diode, fed by a 4.2/1 NMOS
       leg from the ibias diode
     - carry 15 to 23 uA of each side's 26 to 35 uA, so the loads drop only
       0.13 to 0.23 V and the pair stays saturated at 0.96 V hot at 1.08 V
       (design review, U1)
   * - Level shift
     - none
     - NMOS followers 1.4/0.7 with 12/4 sinks
     - lower the PA2 gates by 0.44 to 0.6 V, so PA2 conducts at slow and cold
       with the PA1 drains near vdd
   * - PA2 pair
     - 2/0.06
     - 1/0.3
     - longer for a lower threshold and better matching, small gate load on
       the level nodes
   * - PA2 tail switch
     - 1/0.06
     - 4/0.13
     - feeds PA2 and the copies together without starving PA2
   * - PA2 clear
     - 1/0.06
     - 0.3/0.5
     - a slow clear edge kicks less, and 2.5 ns is ample
   * - Latch inputs
     - 1/0.06
     - 2/0.13
     - twice the latch devices, for less offset behind two stages
   * - Latch pair
     - 1/0.06, nodes reset to ground
     - 1/0.13, nodes preset high through 0.5/0.13 PMOS
     - the published latch lifts both nodes before it regenerates, which
       would set and reset the SR latch at once
   * - ACR copies
     - 1/0.06 mirrors into the latch PMOS drains
     - 1/0.3 copies of PA2, switched onto the latch input gates
     - a latch preset high regenerates by pulling down, and copied current
       into its nodes only slowed it (design review, T8)
   * - ACR switches
     - 1/0.06
     - 0.3/0.13
     - narrow, so the clkbnew edge couples little into charge1 and charge2

Preamplifier swings. PA1 is a linear stage here: its outputs sit 0.15 to 0.19
V under vdd at typical with the inputs from 0.96 down to 0.65 V (stack table),
it gains 4.5 to 4.8 there (hand run), and between clock phases its common
source moves by at most 2.4 mV and each drain by at most 31.6 mV at every
corner and at codes 0, 15 and 31 (signoff sim kickback, extracted core, with
1u/1u followers; with the kept 1.4u/0.7u followers at most 2.1 and 28.2 mV at
fast and hot_low). These swings are with the rail 1 mV above the threshold,
and with it at 0.5 or 1.1 V they reach 14.6 and 29.4 mV (the far-rail
kickback runs under Results). The published PA1 instead swings its outputs
from vdd down to the PA2 threshold in every evaluation. PA2 is clocked as
published: its outputs start at 0 V and rise towards the latch input
threshold (0.52 V at slow, stack table) within the first few hundred
picoseconds of an evaluation, at rates set by PA1's difference.

ACR delay over the corners. On the schematic phase_gen clkbnew falls 251, 389
and 185 ps after the comparator's clk edge at typ, slow and fast (hand run of
phase_gen, design notes), against the 0.25 ns of the published timing. On the
drawn cell the design review (finding U2) measured 0.37, 0.57 and 0.26 ns, and
a resistor cut to a third moved slow only to 0.38 ns, so the gates set the
delay more than the rppd and MIM stage. Bringing the drawn delay near 0.25 ns
at every corner is open.

What the ACR buys. The acr bench runs two copies of the extracted
comparator and phase_gen side by side from the same clock, one with the
current reuse working and one with the reuse switches held open by a kit tie
cell, at 5 mV of overdrive that flips every decision, and judges every
decision of both copies (signoff run on commit d629179):

.. list-table::
   :header-rows: 1

   * - Corner, inputs
     - Latency with reuse (ns)
     - Latency held off (ns)
     - Gain (ps)
   * - typ, 0.65 V
     - 0.837
     - 0.943
     - 106.2
   * - typ, 0.96 V
     - 0.795
     - 0.852
     - 56.3
   * - slow, 0.65 V
     - 1.101
     - 1.102
     - 1.3
   * - slow, 0.96 V
     - 0.997
     - 0.998
     - 0.7
   * - fast, 0.65 V
     - 0.644
     - 0.794
     - 149.9
   * - fast, 0.96 V
     - 0.624
     - 0.744
     - 120.3
   * - hot_low, 0.65 V
     - 0.810
     - 0.866
     - 56.2
   * - hot_low, 0.96 V
     - 0.781
     - 0.811
     - 29.7

The reuse buys 30 to 150 ps where clkbnew arrives before the latch commits.
At slow it buys about a picosecond at both common modes, since clkbnew
arrives about 0.39 ns after the clock edge on the schematic phase_gen and
0.57 ns on the drawn one, when the latch has nearly committed. The row
reuse_gain_ps asks only that the reuse not slow the decision, which holds
at every corner by that margin.

Input range. The published comparator is shown with its inputs near 0.80 V
at a single supply. Here the threshold rows were run at 0.650, 0.800 and
0.960 V (codes 0, 15 and 31) and the offset rows at 0.65, 0.80 and 0.96 V, at
the four sign-off corners (CI run, Results) and at the six crossings
(``make crossings``), and the rails of the monitor bench go from 0.5 to
1.1 V. Within that range every row holds except those listed under Unmet and
listed rows, which are all falls that the sense path cannot follow within
0.5 ns. The bleeds and followers make the range possible: without them PA2
does not conduct at slow and cold, or the PA1 pair leaves saturation at the
top code. At 0.96 V the PA1 pair keeps at least 68 mV between vds and vdsat
at every corner and crossing, the least at hot_low (stack table, schematic).

Stack table
-----------

doc/stack.rst (``make stack``) lists the operating point of every comparator
device at slow, fast and hot_low, in reset and in evaluation, with the inputs
at 0.65 and 0.96 V, and the PA1 headroom (pair, load drop, bleeds and PA2) at
every corner and at the six crossings of ``make crossings``. The tightest
margins between vds and vdsat of the devices that must stay saturated are:

.. list-table::
   :header-rows: 1

   * - Device
     - Case
     - vds - vdsat
   * - PA1 pair (xin1, xin2)
     - 0.96 V, hot_low
     - 68 mV
   * - PA1 pair
     - 0.96 V, slow
     - 283 mV
   * - follower sinks (xsink1, xsink2)
     - 0.96 V, slow
     - 95 mV
   * - PA1 tail (xtail)
     - 0.65 V, slow
     - 79 mV
   * - bias diode (xbias)
     - fast
     - 67 mV
   * - bleed diode (xpbias)
     - 0.65 V, hot_low
     - 191 mV

The bleeds (xbleed1, xbleed2) are not held to saturation. Their vds is the
load drop, and hot with a 0.65 V input they sit up to 61 mV inside triode
(fast), which lowers PA1's gain there by about a fifth. The current-reuse
copies sit in triode in evaluation at slow (down to -119 mV at 0.96 V), so
there each copy carries less than its PA2 device. That agrees with the reuse
gaining nothing at slow (see the unmet rows below). With the PA2 outputs held
at 0.3 V the latch input devices are still below threshold at slow (vgs 0.30 V
against vth 0.52 V), which is how it should be early in an evaluation. At slow
and 0.65 V, where the raised PA1 drains leave PA2 the least drive, PA2 carries
13.2 uA with its outputs held at 0.3 V, and left free its outputs settle 0.56
V above the latch input threshold. No branch stacks two gate-source drops
between the rails.

Energy a decision
-----------------

The whole monitor at 200 MHz with the output toggling every cycle, each block
fed from its own supply source (doc/energy.rst, ``make energy`` on commit
f909245, comparator and phase_gen extracted). Energy a decision is vdd times
the mean current times the 5 ns period.

.. list-table::
   :header-rows: 1

   * - Block
     - typ (fJ)
     - slow (fJ)
     - fast (fJ)
     - hot_low (fJ)
   * - comparator
     - 737
     - 651
     - 847
     - 655
   * - phase_gen
     - 237
     - 192
     - 309
     - 205
   * - sr_latch
     - 37
     - 30
     - 51
     - 32
   * - ibias pin (10 uA)
     - 60
     - 54
     - 66
     - 54
   * - mux4 and ladder
     - under 0.01
     - under 0.01
     - 3.1
     - 2.0
   * - total from vdd
     - 1071 (178 uA)
     - 926 (172 uA)
     - 1276 (193 uA)
     - 949 (176 uA)
   * - string, from vref
     - 186
     - 171
     - 202
     - 170

Most of the comparator's share is PA1's 60 uA tail, which runs in both
phases, together with the bleed leg and the follower sinks (13 to 20 uA
each) that the bleeds brought. It buys the continuous PA1 that keeps the
kickback under 1 mV with the rail near the threshold and lets PA1 leave
overload quickly after a fast droop.
The published comparator spends 67 fJ a decision at 500 MHz in 65 nm with a
fully dynamic PA1.

Mux sizing
----------

Every channel is a T-switch of two transmission gates: 8/0.5 NMOS and 28/0.13
PMOS (4 fingers) on the rail side, 2/0.5 NMOS and 28/0.13 PMOS on the output
side, and a 0.5/0.13 NMOS that grounds the middle node while the channel is
off. The NMOS length above minimum lets it conduct at 0.54 V at slow. The PMOS
sits at minimum length, because the charge it puts on the sense path sets how
fast the sense node follows a droop at the top code: at 0.13 um the path draws
230 to 250 fF a volt over a fall from 1.1 V to 0.94 V, against 290 to 310 fF
at 0.2 um, for about 10% more resistance at 0.65 V (design notes, charge on the
sense path). The narrow output-side NMOS keeps the leakage into the sense node
down at fast and hot (doc/mux_sizing.rst, ``make mux-table``, schematic).

.. list-table::
   :header-rows: 1

   * - Selected rail
     - On-resistance at slow (kOhm)
     - Off channel into the output at fast (nA)
   * - 0.54 V
     - 5.92 (1.27 + 4.65)
     -
   * - 0.65 V
     - 1.75 (0.85 + 0.91)
     - -65.7 (off input at vss), -63.4 (at vdd)
   * - 0.96 V
     - 0.24 (0.12 + 0.12)
     - -81.1 (at vss), -78.4 (at vdd)

The on-resistance adds to the 1 kOhm rail source in the kickback, trip and
model runs, which all simulate the mux. Three off channels of about 80 nA into
the 1 kOhm source and the channel give the off-channel error of the results
table.

Masks of the control logic
--------------------------

The masks are parameters of rtl/droop_ctrl.sv, each set from the worst
settling measured on transistors plus at least 20%.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Masked captures
     - Basis
   * - (channel change)
     - fixed
     - 2nd and 3rd edge
     - en is low in the cycles before them
   * - CHANNEL_SETTLE
     - 2 cycles
     - 4th and 5th edge
     - channel bench: no wrong capture after en rises at typ, slow and fast,
       one on the 4th edge at ss, 125 C, 1.08 V, and the 5th edge's
       evaluation starts 7.5 ns after en rises; 9 ns with 20% needs the 5th
       masked too
   * - CODE_MASK
     - 112 cycles (560 ns)
     - 112 after code moves
     - code 31 to 0 settles within 0.5 mV in 462.3 ns at slow and at ss,
       -40 C, 1.32 V, the worst of the four corners and six crossings (make
       settle on commit bb53806), 555 ns with 20%
   * - RESET_MASK
     - 180 cycles (900 ns)
     - 180 after reset
     - the 3.5 pF hold cap charges from empty to code 0 within 0.5 mV in
       737.5 ns at slow, the worst of the four corners and six crossings
       (same run), 885 ns with 20%

A channel change during a code mask, or a code change during a channel
change, keeps the longer mask. Leaving reset runs a channel change to the
requested channel with en already low, followed by the reset mask.

Logic timing and the whole circuit
----------------------------------

The logic captures trip on the rising edge that ends each evaluation. A
decision that takes the full 2.2 ns latency budget reaches trip 0.3 ns before
that edge, so trip passes only one gate into the droop flip-flop, and the flag
and the count follow droop one edge later. A clear while droop shows a
capture wins over it, and a droop still present after a clear counts again.
code, sel and en move just after a rising edge and must reach the monitor
0.5 ns before the falling edge that starts the next decision.

The flow script (``make flow``) takes droop_ctrl through the kit's stock
OpenROAD flow for ihp-sg13g2 (139 cells after synthesis, 39 flip-flops, a
9299 um2 core, signoff run on commit d629179) and times the routed design at the slow and fast corners
with a 5% derate. With trip arriving 2.2 ns after the falling edge, 20% of the 5 ns
period for the other ports and 0.5 ns before the falling edge for code, sel
and en, the routed design has 0.257 ns of setup slack at slow, 0.1303 ns of
hold slack at fast and no routing violation (flow bench, clean-clone CI run
on commit 318878c). The worst setup path is trip's (sta report of the slow corner): an
input buffer and one AND gate into the droop flip-flop, 0.42 ns, against the
0.3 ns left of the cycle plus 0.36 ns of clock-tree latency less the
flip-flop's 0.19 ns setup.

The logic bench runs nine cases against a behavioural model of the monitor
that stays unknown for 1.2 times each settling measured on transistors, so a
mask shorter than that puts an unknown on droop. The cosim bench runs the
transistor monitor (comparator and phase_gen extracted) under the logic,
compiled by Icarus inside ngspice's d_cosim, for 2.0 us at each corner:
reset with its 180-cycle mask, a channel change from a rail 20 mV below
0.96 V to one 20 mV above, a droop, a full-scale code change from 31 to 0
with the rail 15 mV above the new threshold while ref falls through it, and
a droop after the 112-cycle code mask. At each of the four corners 99
captures were judged, none was wrong and none of the four droops was missed
(cosim bench, clean-clone CI run on commit 318878c).

Unmet and listed rows
---------------------

Every row that is not met stays printed in each sign-off run and is listed,
with its reason, in signoff/pending.

fast_droop_faults (own row, 0 faults)
  At code 0 the 100 ps falls from 1.0 and 1.1 V, the 1 ns fall from 1.1 V
  and the 1 ns return from 0.50 V, and at code 31 the 100 ps fall from 1.1 V
  and the returns from 0.70 and 0.50 V, are missed by the first evaluation
  starting 0.5 ns after them, at every corner, on the extracted and on the
  schematic core alike. Measured charge puts the sense path's time constant
  at the top code near 0.3 ns with the 0.13 um mux PMOS, and a 100 ps fall
  from 1.1 V needs about 0.7 ns to pass ref. Three attempts and the bound
  are in the design notes. Every one of these falls is caught 1.5 ns after
  the crossing (fast_droop_late_faults, met).

droop_edge_faults (own row, 0 faults)
  A fall from 1.1 V to 20 mV below 0.65 V with a 3 ns edge is missed at typ,
  slow and hot_low by the first evaluation starting 0.5 ns after the
  crossing, on both cores: the sense node lags the rail by about 65 mV at
  that slope, the same time constant. The 10 ns edge and every fall at
  code 31 are caught. Three attempts are in the design notes.

drain_tau_ns at two crossings (own row, 0.25 ns)
  PA1's drain2 reaches 0.255 ns at ss, 125 C, 1.08 V and 0.254 ns at ss,
  -40 C, 1.32 V (make crossings on commit bb53806). The four corners hold
  the row (0.246 ns worst, slow). Three attempts are in the design notes.

latency_stretch_ns (stretch, 0.8 ns)
  Missed on the extracted core at slow and code 0; the wiring on the latch
  nodes and the PA1 drains costs about 0.2 ns there (design notes).

Channel mask at 11 mV of overdrive
  The channel mask rests on changes with 20 mV of overdrive (channel and
  cosim benches). A change into a rail 11 mV past the threshold at both ends
  of the range has not been run.
