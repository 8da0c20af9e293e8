Design notes
============

Each design failure met on the way is kept here with its cause and fix, and
each attempt at a missed limit with its figure. Figures name the run that made
them. "Hand run" means a plain ngspice deck outside the sign-off tool;
"signoff sim" means ``signoff sim signoff/pepper_trip.toml BENCH --corner C``
on the schematic.

Benches
-------

Figures lost between transient runs
   The latency and trip decks run several transients in one ngspice session
   (coarse ramp, fine ramp, then the measurement). Vectors made with ``let``
   belong to the plot of the run before, so the second run could not see the
   coarse trip point and ngspice stopped on ``alterparam vhigh=``. We now copy
   every figure that crosses a run into a control variable with ``set``.

Rail routing by channel
   The monitor deck first routed its stimulus with ``{channel==0 ? 1 : 0}``
   inside a B-source expression, and every rail sat at 1 V. Braces are not
   expanded there. The weights are now ``.param`` values used by name.

Clock stop glitch
   The gate that holds the bench clock high was released at 299.5 ns, while the
   free-running clock was still low, so a 0.5 ns evaluation was started and
   judged. The gate is now released at 300.5 ns, after the rising edge.

Run time
   With ``tran 20p`` ngspice never stepped above 20 ps, and the latency deck
   took 3 minutes a run at typical. Raising the print step to 100 ps in the ramps
   and 50 ps in the measured cycles moved the latency by under 2 ps and cut the
   run to about 2 minutes. The coarse ramp now covers 40 mV at 2 mV a cycle and
   the fine ramp 6 mV at 0.25 mV a cycle.

   For the fourth corner the searches were cut again. The evaluation before
   the first trip of the coarse ramp saw the rail 2 mV higher and held, so
   the fine ramp now runs from 3 mV above the coarse trip point to 1 mV below
   it (16 cycles in place of 24). The trip deck takes its rising fine ramp
   2 mV either side of the falling trip point and has no rising coarse ramp.
   The ramp after the fast fall keeps its 3 mV lead, because the trip point
   it finds depends on the time since the fall: with a 2 mV lead it moved by
   one 0.25 mV step at slow, codes 0 and 15 (signoff sim trip, slow). The
   latency deck prints its ramps every 200 ps. At slow, on the same ladder,
   the trip deck gives the same falling and after-fall trip points as the
   old deck to the last digit, and rising trip points 0.12 mV higher at
   codes 0, 15 and 31, because that ramp now lies on the falling ramp's
   0.25 mV grid; the worst trip error reads 0.5 in place of 0.375 mV (signoff
   sim trip, slow, both decks, extracted core). The latency deck gives the
   same trip points except at
   code 31 at 1.08 V, one 0.25 mV step lower, where the latency moved from
   0.9615 to 0.9575 ns. The other latencies moved by under 0.5 ps (signoff
   sim latency, slow, extracted core).

Latency passed with decisions missing
   measure.latency took a latency only from the cycles in which the output
   changed and asked for 8 of the 11 evaluations, so up to three missing or
   wrong decisions at 5 mV passed unseen. It now judges every evaluation after
   the start against the stimulus (trip high while the rail is below the
   midpoint of its two levels): by the next falling edge the output must sit
   within 30% of the right rail, and one missing, wrong or undecided decision
   fails the run. It prints the decisions found and expected, and the latency
   is the last crossing of half supply after each edge. The latency bench now
   writes the rail and the core's bench its inp source for this. At code 0 the
   latency bench finds 11 of 11 at typ and slow at 1.2 V and at the corner
   supply, with 0.797 ns (typ) and 0.867 ns (slow) at 1.2 V and 1.037 ns at
   slow, 1.08 V (signoff sim latency, extracted core), as in the CI run on
   commit 135a6fc. The core's own bench finds 8 of 8 with 0.758 and 0.964 ns at
   typ and slow (signoff sim on signoff/core.toml, core_latency, extracted).
   measure.acr still takes its latencies from cycles with a change, and
   judges no decision.

Late decision at code 31 on the drawn core
   With the monitor's events at code 31 starting from 1.1 V and the PA1
   bleeds, the 1 ns fall from 1.1 V to 20 mV below 0.96 V (130 ns event) is
   missed by the first evaluation starting 0.5 ns after the rail passes 10 mV
   below the threshold: trip stays low after the evaluation at about
   132.6 ns, at typ, slow, fast and hot_low (1 fault of 67 each, signoff sim
   monitor, channel 3, extracted core, and the CI run on commit 0026eb6). The
   same deck with the comparator and phase_gen simulated from their
   schematics has no fault at slow and hot_low (signoff sim monitor
   --schematic), and with the earlier PA1 and the same stimulus slow had no
   fault either (signoff sim monitor, slow, channel 3, extracted core). The
   bleeds' drains and their wiring add about 6.6 fF to each PA1 drain, which
   slows PA1 on the drawn core (attempts under Comparator). The rows
   function_typ and function are listed as unmet. The redrawn, more compact
   comparator is the planned fix; nothing has been tried against this case
   yet.

Operating point above vdd
   With the PA1 bleeds the trip deck's third run, which starts with the rail
   at 1.1 V, above the 1.08 V supply, stopped at slow and code 0 before its
   transient: gmin and source stepping failed, and the transient operating
   point gave up on node ibias. The run now starts with the rail at its ramp
   level and lifts it to 1.1 V within 2 ns, 18 ns before the fast fall. At
   slow, code 0 the three runs give -0.25 to 0.5 mV, and at hot_low, code 31
   0.5 to 1.0 mV (signoff sim trip, extracted core).

Current reuse judged without its decisions
   measure.acr took each copy's latencies only from the cycles in which its
   output changed, the weakness of the latency measurement (U6). It now
   judges every evaluation of both copies against the positive input, which
   the acr deck writes, and fails on a missing, wrong or unchanged decision.
   At typ the working copy decides in 0.881 and 0.835 ns and the held copy
   in 1.023 and 0.920 ns at 0.65 and 0.96 V, every decision present (signoff
   sim acr, typ, extracted core); the earlier measurement gives the same
   figures from the same record.

Off-channel error
   The first offchannel deck took the error against the output with the off
   rails at the selected rail's level, which cancels the leakage of the off
   channels into their grounded middle nodes (0.31 mV at fast). The figure is
   now the output against the selected rail itself, with the off rails at vdd,
   at vss and at the selected level, worst of the three.

Monitor events from the top of the pin range
   The monitor bench started every event 50 mV above the threshold, so no
   rail above vdd was ever shown, although the rails may sit anywhere from
   0.5 to 1.1 V while vdd is 1.08 V. At code 31 (channel 3) the healthy level
   is now 1.1 V and every event there starts from it. The other channels keep
   their events. Channel 3 has 67 judged decisions (65 before) and the
   post script still asks for at least 65, the count of the other channels.
   At slow it has no fault (signoff sim monitor, channel 3, extracted core).
   At hot_low it has 9 faults of 67, each a false trip with the rail 12 to
   15 mV above the threshold, and none while the rail sits at 1.1 V. The old
   stimulus gave 10 of 65 there, so these are the starved first preamplifier
   at the top code (design notes, hot, low supply, top code), not the higher
   rail.

Settling target taken from the operating point
   The clocked comparator leaves ref at each evaluation start below its
   operating point in steady state, by 0.30 mV at code 0 and 0.11 mV at
   code 31 at slow, because each kick recovers through the replica path.
   Measured against the operating point, ref never came within 0.5 mV. The
   settling deck now runs 30 ns settled first and takes its target from those
   samples.

Settling events swapped
   The first settling deck set its supplies up for the power-up event and down
   for the step event, the wrong way round. The parameter now follows the
   event number.

Settling deck too long for CI
   With the 5 pF hold cap, power-up at code 0 needed about 2.4 us of simulated
   time with the comparator clocked, and a run took 6.5 to 7 minutes. The
   settling deck therefore runs in ``make settle`` on a configuration of its
   own (offline/settle.toml), and its table is kept in doc/settle.rst. With
   the 1 pF cap the deck simulates 1 us, and a run takes about 2.4 minutes.

Power-up bench that could not fail
   The first power-up bench kept the watched rail 200 mV above the threshold
   and vref up from the start, so the hold cap was at about 0.82 V before vdd
   rose and nothing it judged could go wrong. The rail now sits 15 mV above
   the threshold (0.815 V at code 15), and the row powerup_faults runs two
   cases. In case 0 vref rises with vdd, so the hold cap starts empty. In
   case 1 vref is up 1 us before vdd.

   Such a small margin right after power-up is only fair where the logic uses
   the captures. From an empty hold cap ref rises from below, so the healthy
   rail reads right all the way (0 wrong of 672 captures from the instant vdd
   is within 1% of its final value, every corner). In case 1 the tap
   junctions charge the hold cap to about 0.71 V while vdd is at 0 V, and the
   rising vdd kicks ref to 0.850 V at typ and 0.815 V at fast. The monitor
   then reads a droop in 35 and 3 captures, the last 171 and 16 ns after vdd
   has settled, and none at slow and hot_low (the same runs, judged by hand
   from the instant vdd settles). The logic throws away the captures of its
   reset mask, so the bench now judges from the first capture after
   RESET_MASK cycles, counted from the instant vdd is within 1%, which stands
   in for the release of reset. measure.faults reads the mask from the RTL,
   so the bench follows any change to it. Both cases give 0 wrong of 32
   judged captures at typ, slow, fast and hot_low (signoff sim powerup,
   extracted core). A run now simulates 3.4 or 4.4 us and took 265 to 334 s
   with other runs sharing the machine, against 64 to 71 s before, so the
   eight runs of the four corners cost CI about 40 CPU-minutes. The deck
   runs 672 cycles after vdd rises, so a shorter reset mask can take the
   run down to the mask plus 32 cycles.

Power-up cases that can fail
   The power-up bench above could still pass with a reset mask far too short.
   From an empty hold cap ref rises from below, so the healthy rail of case 0
   reads right at once, and in case 1 ref comes down from its pre-charged
   level within 15 mV of its tap after at most 19 captures at typ. We added
   case 2, case 0 with the rail 15 mV below the threshold (0.785 V at code 15),
   which must read "below" from the first capture that the logic keeps, and
   measure.faults now also reads ref at every evaluation start and counts the
   kept captures that start before ref stays within 0.5 mV of its final value
   (row powerup_unsettled_captures, the band that the masks are sized for).
   With RESET_MASK at 128 cycles all three cases give 0 wrong and 0 unsettled
   captures at typ, slow, fast and hot_low (signoff sim powerup at the four
   corners, cases 0 to 2, extracted core, on the uncommitted tree of branch
   ci after commit 6b347d9). Ref settles 203 to 319 ns after vdd in cases 0
   and 2 (fast to slow) and 178 to 228 ns in case 1, so 36 to 64 cycles.

   The same runs judged with a shorter mask (measure.faults on their
   powerup.txt with ``--mask N`` in place of the RTL's count) show what each
   case catches. At typ, case 1 reads 15 wrong captures with no mask, 5 with
   10 and none from 20, while its unsettled count is 40, 30, 20, 10 and 5 for
   masks of 0, 10, 20, 30 and 35 and 0 from 40. Case 2 reads 25, 15 and 5
   wrong captures with masks of 0, 10 and 20, none from 30, and 1 unsettled
   capture with a mask of 50, none from 51. At slow case 1 fails with a mask
   of 39 (1 unsettled capture) and passes with 40. Every case therefore fails
   on a reset mask shorter than the settling that it measures, and the margin
   of RESET_MASK over the worst of these runs is 64 cycles. The settling from
   an empty cap at code 0, which sized the mask (make settle), is longer.

   The clock of the bench now starts with vdd, since its kit inverters sit
   unpowered before that. Case 1 at slow gave the same figures as before the
   change (20.19 uA into the n-wells, ref settled at 1297.7 ns, 12 wrong and
   40 unsettled captures with no mask) and took 95.5 CPU seconds against
   103.3 (signoff sim powerup, slow, case 1, one run at a time).

Reference current into the n-wells
   With vref up and vdd at 0 V, the tap junctions of the tree pass current
   from vref into the n-wells. Over the last 100 ns before vdd rises vref
   supplies 36.8 uA more than once vdd is up at typ, 19.2 uA at slow,
   77.8 uA at fast and 66.6 uA at hot_low, against 10.0, 9.2, 10.9 and 9.0 uA
   with vdd up (stretch row powerup_vref_well_current_ua, signoff sim
   powerup, case 1). The reference must therefore come up no earlier than vdd,
   or be able to supply about eight times its normal current until vdd is up.
   These runs at the four corners had the mask on a probe source of the deck,
   since replaced by the mask read from the RTL. A rerun at typ after the
   change gave the same counts and 36.79 against 36.78 uA.

Channel change at ss, 125 C, 1.08 V
   The channel bench drives en low on one rising edge, sel on the next and en
   high on the third, from a channel at 0.50 V to one at 0.92 V and back with
   the threshold at 0.90 V. At typ, slow and fast no capture after the third
   edge is wrong (signoff sim channel, schematic; deck time 43 to 47 s). When
   en falls the sense node jumps from 0.50 to 0.62 V, and when en rises
   it dips to 0.54 V before it rises to 0.915 V at the first evaluation start,
   against 0.92 V on the rail. At this crossing the capture on the fourth edge
   (the first after en rises) is wrong, while PA1 is still leaving overload. The
   logic masks the second to fifth edges, so no unmasked capture is wrong.

Offset search range
   The offset deck's successive approximation started at 16 mV and spanned
   +-32 mV, and with the starved PA1 at hot_low 18 of 20 samples at 0.96 V
   left it. It now starts at 64 mV and takes nine steps, so it spans
   +-128 mV and still ends at 0.25 mV, for two more short trials a sample.

Deep droops
   No bench took the rail more than 30 mV under the threshold, so the charge
   that the inn device holds in deep triode never reached ref in a judged
   decision (V2). The monitor deck now ends with droops to 0.70 and 0.50 V
   on its watched channel, each held for 20 ns and ended by a 3 ns return to
   11 mV above the threshold, and runs 458 ns in place of 395 ns. Each
   return ends 1.5 ns before an evaluation starts. At 0.5 ns the sense node
   still lags a 3 ns return by tens of millivolts, which is the mux path
   that the droop-edge bench already judges, so only the later evaluation
   shows what the droop left on ref. Every channel gets the same droops, so
   the four codes are covered in the same runs. Channels 0 to 2 now judge 78
   decisions and channel 3 judges 80, and the post script asks for 78.
   With the 3 pF hold cap on ref (Mux and ladder, reference after a deep
   droop) no deep droop was misread on any channel at any corner, and the
   only fault left was the 1 ns fall at code 31 at typ, fast and hot_low
   (signoff sim monitor, four channels, extracted core, commit 8639f2b).
   After the PA1 drain rework channel 3 has no fault at any corner (signoff
   sim monitor, channel 3, extracted core, merge commit 6fc8adc). Channels 0
   to 2 were not rerun after the rework. Note that these droops do not
   catch the fault they were added for: with the old ladder (1 pF behind the
   replica) and the same deck, channel 3 misreads no deep droop at hot_low
   or typ either, and the only fault is again the 1 ns fall (signoff sim
   monitor on a copy of commit f095857 with the ladder of commit a89fb3e,
   extracted core before the rework). A 3 ns return gives the inn charge
   time to reach the hold cap and decay before the evaluation 1.5 ns later.
   The droop deck's 1 ns returns and its reference row are what hold V2.

   The droop deck gets the same droops after its fast falls, with 1 ns
   returns. The first two returns end 0.5 ns before an evaluation starts and
   the last two 1.5 ns before one, so each of the two rows judges a return
   at its own time. Each fall into a droop passes the threshold more than
   4 ns before the next evaluation, so the falls are no close call. The deck
   runs 343 ns in place of 225 ns and judges 67 or 68 decisions (61 or 62 at
   1.5 ns), and the post script asks for 66 and 60.

   A run of either deck now takes 80 to 107 s with other runs on the
   machine, against 50 to 59 s for the old droop deck in the CI run on
   commit 135a6fc, so the droop deck costs CI about half as much again and
   the monitor deck about a sixth more.

Reference after a rail move
   measure.reference reads ref at the start of the first evaluation that
   starts 0.5 ns or more after each rail move of the droop deck (13 moves:
   the fast falls, the rises back to 1.1 V, and the falls and returns of the
   deep droops) and takes its distance from the mean of ref at the
   evaluation starts between 20 and 50 ns, while the rail stands at 1.0 V.
   The own row droop_reference_error_mv holds the largest distance to 2 mV.
   The still mean lies within a few tenths of a millivolt of the tap (the
   kicks of the clocked comparator, see the settling target above), so the
   figure is what the rail's moves leave on ref. A move cut short by the
   next one before an evaluation starts is not read.

Comparator
----------

First cut kicked 8.9 mV
   On the first cut the PA2 common source stepped about 0.5 V at the clock
   edge. That step coupled through the PA2 gates into the level nodes, through
   the followers into the PA1 drains (50 to 60 mV), and from there into the
   inputs: 8.9 mV on bare 1 kOhm sources at fast, 0.96 V (hand run). Smaller
   follower and PA2 gates, a weak PA2 tail switch (1u/0.25u) and slow clear
   devices brought it to 3.8 mV on bare sources, and 1.3 mV at the mux output
   in the kickback bench at fast.

Offset sigma near 4.7 mV
   The first ten seeds gave about 4.7 mV with one at 11.75 mV. PA1 gain was only
   about 3, and the follower sinks added mismatch through the kick recovery.
   PA1 now runs 60 uA into 15 kOhm loads (gain about 5), the sinks are 16 um2
   and the latch inputs are doubled. Thirty seeds at 0.80 V gave 3.46 mV (hand
   run); seeds 1 to 8 moved by at most 0.5 mV between inputs at 0.65, 0.80 and
   0.96 V.

No window for PA2 at slow
   Fed straight from the PA1 outputs, PA2 either did not conduct at ss,
   1.08 V, -40 C or the PA1 pair left saturation at the top code. NMOS source
   followers now lower the PA2 gates by about 0.4 V. No branch stacks two
   gate-source drops. With the PA1 drains forced to 0.45, 0.55 and 0.65 V at
   ss, 1.08 V, -40 C in evaluation (operating point, hand run) the PA2 outputs
   sit at 0.98, 0.99 and 1.01 V, about 0.4 V above the latch NMOS threshold of
   about 0.56 V (R3 asks for 0.2 V).

Published latch drives both outputs high
   The latch of the reference lifts both nodes before it regenerates, which
   would set and reset the SR latch at once. The latch nodes are now set high in
   reset and leave through inverters, so outp and outn stay low until the
   decision.

ACR gives little here
   With this latch the crossed ACR copies shorten the latency by about 30 ps at
   5 mV and raise the winning node's dip from 0.59 to 0.65 V at 0.2 mV
   overdrive. Wired on the same side they were within 4 ps. The crossed wiring
   of the reference was kept at first. A later check (below) showed that it
   slows the decision.

Current reuse slowed the decision
   The latch is preset high and regenerates by pulling one node down. The
   crossed copies fed current into the latch nodes, which opposes the common
   fall of both nodes, so the comparator was 26 to 39 ps faster with the copies
   idle. The benches/acr.sp deck now holds two copies of phase_gen, comparator
   and sr_latch on bare 1 kOhm sources at 5 mV overdrive. One copy has its
   reuse switches held open by a kit tie cell (sg13g2_tiehi on clkbnew), so the
   product netlist is the same in both. The own row reuse_gain_ps asks the
   working copy to be faster at every corner.

   Attempt 1. Each copy is switched onto the latch input gate of its own side
   (charge1, charge2), so after clkbnew falls it adds to PA2's pull-up of the
   latch input that must win. Copies of half the PA2 width, PA2 tail switch
   1u/0.25u: gain 9.8 ps (typ), 37.4 ps (fast), -26.6 ps (slow) at 0.80 V
   (signoff sim acr, schematic).

   Attempt 2. Copies equal to PA2 (1u/0.3u) and a PA2 tail switch wide enough
   to feed PA2 and the copies together (4u/0.13u; the weak switch starved PA2
   as soon as the copies drew from common2): 28.8, 79.3 and -1.3 ps. The
   stronger tail switch also took the worst latency at 1.2 V from 0.751 to
   0.645 ns (slow, code 0, signoff sim latency), and kickback at fast, code 0
   rose from 1.33 to 1.45 mV (signoff sim kickback). Copies of 2u and 4u
   loaded level1 and level2 and made the held copy slower, which raises the
   gain figure while the working copy also gets slower, so they were not kept.

   Attempt 3. A narrow reuse switch (0.3u/0.13u) couples less of the clkbnew
   edge into the charge nodes: 29.5, 82.6 and -0.16 ps at 0.80 V, and 40.4 and
   21.9 ps (typ), 91.5 and 75.1 ps (fast), -0.32 and -0.18 ps (slow) at 0.65 and
   0.96 V (signoff sim acr). At slow the clkbnew edge comes 389 ps after the
   comparator's clk edge (185 ps at fast, 251 ps at typ, hand run of
   phase_gen), while the latch nodes start to split about 260 ps after it, so
   the copies arrive once the decision is already made. With the delay forced
   to 250 ps at slow (a shorter rppd, hand run) the gain was still only
   5.3 ps, because the latch commits about 0.26 ns after the edge at that
   corner. No placement of the copied current can act before a switch that
   closes 0.25 ns after the edge, so at 5 mV overdrive the reuse can neither
   speed nor slow the slow corner by more than a fraction of a picosecond. The
   row stays printed as unmet at slow with its best figure, -0.16 ps.

Bias currents
   The comparator's bias currents were read from a transient (20 ns with the
   clock running, averaged over 10 ns, hand run), not from an operating point:
   PA1 tail 61.5, 56.6 and 66.2 uA and each follower sink 4.09, 4.61 and
   3.68 uA at typ, slow and fast, with 10 uA in the diode. The sinks run above
   the 2.5 uA that their aspect ratio suggests because the long 4u/4u device
   has the lower threshold, so the comments now give the measured range.

Slow overload recovery
   With an 8u/0.5u pair, 30 kOhm loads and 4u/1u followers the PA1 time
   constant was 0.6 to 0.9 ns, and a fall from 1.0 to 0.785 V (threshold
   0.80 V) crossing 0.5 ns before evaluation was missed at slow. Doubling the
   tail current, halving the loads and shrinking the followers made it caught
   at every corner in a block bench with bare sources (hand run).

PA1 pair starved hot at low supply (U1)
   At ff, 125 C, 1.08 V with wcs passives and both inputs at 0.96 V the pair's
   threshold falls to about 0.26 V and its common source rises to 0.515 V,
   while the 15 kOhm loads still drop 0.54 V and leave the drains at 0.54 V.
   The pair then sat 0.20 V inside triode (vds 0.028 V against a vdsat of
   0.229 V) and PA1 gained 0.18, so the later stages' offset reached the input
   many times over (hand run, schematic comparator alone, inputs through 1
   kOhm, clk low). Even at slow the pair kept only 39 mV at 0.96 V. The loads
   hold the drains a fixed drop under vdd, while the pair needs them a fixed
   step above its source, which follows the input.

   Fix. Two PMOS bleeds carry most of each side's current, so the loads drop
   less at the same resistance and the small-signal gain (gm times 15 kOhm)
   stays. The bleeds are mirrored from a PMOS diode fed by an NMOS leg from
   the ibias diode, so nothing is self-biased and there is no loop. With both
   the pair and the bleeds saturated the drop has to sit between the bleeds'
   vdsat (about 0.2 V at 125 C, close to its floor even for wide devices) and
   the 0.23 V that the pair leaves with 50 mV to spare hot at 1.08 V. Hot, the
   rppd alone spreads by about 23% from wcs to bcs passives (hand runs), so no
   bleed current keeps both everywhere. We chose the pair: its vds minus vdsat
   is at least 68 mV at every corner and crossing at 0.65 and 0.96 V
   (doc/stack.rst, make stack, schematic), and the bleeds sit up to 61 mV
   inside triode hot with a 0.65 V input, which costs about a fifth of the
   gain there (3.1 at fast and 0.65 V against 4.2 before, hand run). The
   drains now sit 0.13 to 0.23 V under vdd, so the followers must drop the PA2
   gates further: 1.4u/0.7u followers on 12u/4u sinks (13 to 20 uA) drop 0.44
   to 0.6 V, and PA2 carries 13.2 uA at slow and 0.65 V with its outputs held
   at 0.3 V (stack table).

   Attempt 1, bleeds of 24u/0.5u (four fingers) from a 12u/0.5u diode and
   0.5u/2u followers on the 4u/4u sinks. The pair kept 66 mV at hot_low and
   the gain held, but the time constant of the extracted drains rose from 0.29
   to about 0.5 ns and that of the level nodes from 0.49 to about 1.1 ns (hand
   AC runs on the extracted comparator at hot_low, 0.65 V). core_latency_ns
   rose from 0.964 to 1.143 ns at slow (signoff run signoff/core.toml), and
   the monitor at hot_low, channel 3 missed one decision, the first evaluation
   0.75 ns after a 1 ns fall (signoff sim monitor, extracted core).

   Attempt 2, bleeds of 16u/0.5u from an 8u/0.5u diode, a leg 5% over a mirror
   unit, 0.7u/1u followers on 8u/4u sinks: about 0.40 ns on the drains and
   0.63 ns on the level nodes, extracted, and core_latency_ns 1.087 ns at
   slow. Still one fault at hot_low, channel 3, while the same deck on the
   schematic comparator had none, so the drawn wiring and the bleeds' drains
   set the difference.

   Attempt 3, bleeds of 9.6u/0.3u from a 4.8u/0.3u diode and 1u/1u followers
   on 12u/4u sinks: 0.38 ns on the drains and 0.55 ns on the level nodes,
   extracted, no fault in 65 decisions at hot_low, channel 3 (signoff sim
   monitor, extracted core), and core_latency_ns 0.785, 1.001, 0.604 and 0.755
   ns at typ, slow, fast and hot_low (signoff run signoff/core.toml). Each
   drain still carries about 6.6 fF more wiring capacitance than before,
   mostly to vdd and vss in the n-well, and Magic adds the bleeds' drain
   diffusion to the input pair's dummy on the same net. Most of the remaining
   bandwidth loss is that.

   Attempt 4, kept: attempt 3 with 1.4u/0.7u followers. With 1u/1u followers
   the whole monitor at hot_low had missed one decision at channel 0 (code 0),
   the same 1 ns fall judged 0.75 ns after the crossing, where the old PA1 had
   none (signoff sim monitor, extracted core, both). Wider followers bring the
   level nodes back to 0.49 ns (0.37 ns on the drains), and channels 0 and 3
   at hot_low have no fault in 65 decisions each. The followers now drop less,
   so PA2 carries 13.2 instead of 18.3 uA at slow and 0.65 V, and
   core_latency_ns is 0.850, 1.105, 0.662 and 0.824 ns at typ, slow, fast and
   hot_low (signoff run signoff/core.toml). Rerun on attempt 4 (signoff sim,
   extracted core), there is no fault in 65 decisions at channels 0 and 3 at
   typ, slow, fast and hot_low. Latency at 1.2 V is 0.986 ns at slow and code
   0 (1.187 ns at the slow corner's supply) and 0.767 ns at hot_low. Kickback
   is at most 0.64 mV at fast and hot_low, with the common source moving at
   most 2.1 mV and each drain at most 28.2 mV. Offset sigma at 0.96 V at
   hot_low is 3.73 mV (20 samples, -7.75 to 6.75 mV, every sample measured).
   The supply current at typ is 0.180 mA. The trip point at hot_low and code
   31 lies 0.5 to 0.9 mV from the threshold. At slow and code 0 the falling
   and rising ramps give 0.125 and 0.375 mV, but the third run, after a droop
   from 1.1 V, stops on a timestep too small at its operating point (trouble
   with node ibias), so trip_error_mv reads not measured there. With the 1u/1u
   followers the same deck ran through (-0.5 to 0.375 mV). At typ and fast,
   code 0 runs through (-0.25 to 0.375 and 0.75 to 1.625 mV). That
   convergence failure is mended in the trip deck (operating point above
   vdd, under Benches).

   Attempt 3 on the extracted core, each with signoff sim (the rows rerun on
   attempt 4 are given below): the trip point at hot_low and code 31 lies 0.5
   to 0.9 mV from the threshold, where the old PA1 found none in its 40 mV
   search. Latency at 1.2 V is 0.905 ns at worst (slow, code 0, against 0.867
   ns before) and 1.078 ns at the slow corner's supply. Kickback is at most
   0.70 mV (fast, code 0, against 0.95 mV before), with the common source
   moving at most 2.4 mV and each drain at most 31.6 mV between phases. Offset
   sigma at 0.96 V is 4.43 mV at hot_low (20 samples, from -4.75 to 10.75 mV,
   every sample measured) and 3.73 mV at typ (20 samples); at typ 50 samples
   gave 3.45 mV at 0.65 V and 3.42 mV at 0.80 V. The systematic offset with
   nominal devices is 0.25 mV at typ, slow and hot_low and 0.5 mV at fast at
   0.65, 0.80 and 0.96 V, the bench's step being 0.25 mV. The supply current
   at typ rose from 0.143 to 0.180 mA, mostly in the larger sinks and the
   bleed leg. The current reuse gains 53.8 and 26.0 ps at typ, 88.1 and 68.5
   ps at fast, 19.0 and 9.4 ps at hot_low and -1.27 and 1.14 ps at slow (0.65
   and 0.96 V), so the listed miss at slow moved from -0.32 to -1.27 ps. The
   model's trip window is 14.2 mV at hot_low (model_match_mv -0.05 mV), 13.2
   mV at ss, 125 C, 1.08 V (slow with --at temp=125) and 15.8 mV at ff, 125 C,
   1.08 V with bcs passives (fast with --at vdd=1.08), where the schematic
   crossings had given 37.2 and 57.7 mV.

Slow drains on the drawn core (V1)
   The drains bench measures how fast PA1 follows the rail on the whole
   monitor at code 31 (channel 3). An AC run with the rail at the threshold
   gives each drain's time constant from its response to the comparator's
   own differential input (sense minus ref), so the sense path is left out.
   A transient then drops the rail in 1 ns from 1.1 V to 20 mV below the
   threshold, 1.5 ns before an evaluation, as the monitor bench does at
   130 ns, and prints how long after the sense node crosses ref the drains
   and the level nodes cross. A corner takes about 7 s. Its own row
   drain_tau_ns holds each drain to 0.25 ns at every corner.

   The AC figures are lower than the 0.35 to 0.52 ns that the design review
   fitted to the monitor's waveforms, because that fit also holds the sense
   path and the overload, but they give the same ratio between drawn and
   schematic drains (about 2.2 before the fix). The delays agree with the
   review's. Figures below are drain1 and drain2 time constants, then the
   delays of the drains and of the level nodes after the sense node crosses
   ref, from signoff sim drains at every corner. "Before" is the layout of
   commit a89fb3e and "after" that of commit a3f24f3. "Schematic" is the same
   bench with --schematic, which is the same for both because the circuit
   did not change.

   ======== =============== =============== =============== ============= =============
   Corner   tau before, ns  tau after, ns   tau schematic   delays before delays after
   ======== =============== =============== =============== ============= =============
   typ      0.316, 0.340    0.206, 0.233    0.140, 0.154    0.467, 0.642  0.297, 0.443
   slow     0.352, 0.371    0.225, 0.248    0.150, 0.162    0.489, 0.626  0.296, 0.413
   fast     0.269, 0.304    0.180, 0.216    0.127, 0.147    0.402, 0.665  0.256, 0.488
   hot_low  0.309, 0.340    0.204, 0.238    0.143, 0.161    0.438, 0.703  0.293, 0.522
   ======== =============== =============== =============== ============= =============

   On the schematic the delays are 0.186 and 0.293 ns (typ), 0.166 and 0.271
   (slow), 0.166 and 0.351 (fast) and 0.192 and 0.374 ns (hot_low). The DC
   gain of each drain is unchanged (2.45 and 2.32 at typ). drain2 is the
   slower drain everywhere, because it follows inp only through the tail.

   Cause. Each drain carried 13.0 and 14.0 fF of wiring (5.0 and 6.0 fF of it
   to vdd), and Magic gave the pair's end dummies, whose gate, drain and
   source sat on a drain, the whole n+ diffusion of that net once more (as
   6.04 and 5.37 um2, ps 71 and 62 um) on top of what the real fingers
   carry. Taking the two dummies out of the slow extracted netlist by hand
   moved the time constants from 0.352 and 0.371 to 0.273 and 0.304 ns, and
   removing the drains' wiring as well brought them to 0.141 and 0.174 ns
   (hand runs of the drains deck). The fix is in the layout (PA1 drain
   wiring, under Layout): 7.4 fF a drain now, with no false diffusion.

   Result. The whole monitor at channel 3 now catches the 1 ns fall from
   1.1 V at typ and slow (0 faults of 67 each, signoff sim monitor,
   extracted core, commit a3f24f3), and channels 0 to 2 at typ have no
   fault either (65 decisions each). At fast it still misses that one
   evaluation (1 of 67, the evaluation at 132.59 ns), and so does the
   schematic core (signoff sim monitor --schematic, fast, channel 3), so that
   miss is the circuit's and not the drawing's. The sense node crosses ref
   only about 0.05 ns before that evaluation starts, and on the schematic
   the level nodes follow 0.351 ns later at fast. At hot_low the extracted
   core misses it too (1 of 67, the evaluation at 132.61 ns), while the
   first redrawn core (commit a8bf616) caught it with 2.75 mV of systematic
   offset that favoured a trip, so the drawn core is within a millivolt or
   two of catching it there. The drains still lag the schematic's by about
   0.1 ns at every corner, all of it wiring: with the drains' wiring removed
   by hand from the hot_low extraction the drain delay is 0.193 ns against
   0.192 ns on the schematic (hand run of the drains deck). The monitor at
   hot_low catches the fall when either the drains' wiring or the level
   nodes' wiring is removed by hand from the extracted netlist, but not with
   30% less drain wiring (hand runs of the monitor deck, hot_low, channel
   3). The droop bench at hot_low, channel 3 shows the same split: the
   extracted core misses the 1 ns fall from 1.1 V and the two 100 ps falls
   (3 faults), the schematic core misses only the 100 ps falls (2 faults,
   signoff sim droop, with and without --schematic, commit a3f24f3).

   With the new drains, latency at 1.2 V is 0.930 ns at slow and 0.731 ns at
   hot_low (code 0), and 1.116 and 0.821 ns at the corner supply (signoff
   sim latency, slow and hot_low), against 0.986 and 1.187 ns at slow in the
   CI run on commit 0026eb6. Kickback is at most 0.70 mV (fast, code 0),
   0.64 mV at hot_low and 0.42 mV at slow, with the common source moving at
   most 2.0 mV and each drain at most 18.9 mV between phases (signoff sim
   kickback). The current reuse gains 106.2 and 56.3 ps at typ, 149.9 and
   120.3 ps at fast, 56.2 and 29.7 ps at hot_low and 1.31 and 0.71 ps at slow
   (0.65 and 0.96 V, signoff sim acr), so it no longer slows the slow corner.
   Offset sigma at 0.96 V is 3.90 mV at hot_low and 3.41 mV at typ (20
   samples each, signoff sim offset --samples 20), against 3.73 and 3.14 mV
   in the CI run on commit 0026eb6. Every run in this
   paragraph is on commit a3f24f3, extracted core.

   Attempt, PA2 row turned over (not kept). With the PA2 gates facing down,
   the level risers end 8 um lower and carry 4.6 in place of 5.3 fF, and the
   level delay at hot_low fell from 0.522 to 0.506 ns, but the charge nodes
   grew from 4.7 to 5.8 fF, core_latency_ns rose from 1.032 to 1.062 ns at
   slow, and the monitor at hot_low still missed the same evaluation
   (signoff sim monitor, hot_low, channel 3, extracted core, uncommitted tree
   of branch pa1).

   Attempt, latch NMOS row above the PMOS well (not kept). With the latch
   NMOS in a p-region of their own above the PMOS well, the bias row sits
   right under the PA2 row. With the PA2 row turned over as well the level
   nodes carry 3.7 fF, the level delay at hot_low is 0.494 ns and
   core_latency_ns is 0.792, 1.018, 0.616 and 0.772 ns at typ, slow, fast and
   hot_low, every partner pair within 0.02 fF and the systematic offset
   0.25 mV at typ and 0.75 mV at fast (after the charge lanes were put
   between the node lanes there too). The monitor at hot_low still missed
   the same evaluation (signoff sim monitor, hot_low, channel 3, extracted
   core, uncommitted tree of branch pa1), so the gain did not pay for a
   second round of every run.

   Attempt, overload clamp (schematic only, not kept). Two diode-connected
   PMOS (2u/0.13u) between the drains, one each way: at fast the plateau
   difference fell from 395 to 336 mV, but the drains slowed from 0.127 and
   0.147 to 0.164 and 0.184 ns and the level delay rose from 0.351 to
   0.420 ns. At slow the clamp never conducted (488 mV on the plateau) and
   still slowed the drains to 0.199 and 0.210 ns (signoff sim drains
   --schematic). A diode's threshold lies near the overload swing itself, so
   it loads the drains before it bounds anything. A clamp that acts at about
   0.1 V needs a bias that follows the drains' common mode, and none is
   drawn, so gain, offset, kickback and latency are unchanged by this work.

   Attempt, faster level nodes (not kept). Sinks of 24u/4u in two fingers
   (twice the current, schematic) moved the level delay only from 0.351 to
   0.328 ns at fast and from 0.374 to 0.360 ns at hot_low, so the level nodes
   lag by the followers' small-signal time constant rather than by the sinks'
   slew. Drawing the 12u/4u sinks in two fingers, which halves their drain
   diffusion, widened the bias row and lengthened the level lanes (5.3 to
   6.6 fF): the extracted level delay rose from 0.490 to 0.505 ns (fast) and
   from 0.523 to 0.538 ns (hot_low).

   Attempt, faster first stage (not kept). PA1 at 90 uA into 10 kOhm loads
   with a 6.3u/1u bleed leg, 2.8u/0.7u followers and 12u/1u sinks brought
   the extracted drain time constants to 0.128 to 0.185 ns and the level
   nodes' delay to 0.19 to 0.29 ns, shrank the comparator from 3423 to
   2566 um2 and met the monitor bench at channel 3 at every corner (signoff
   sim on branch front, commit 6679b0d, extracted core). It raised the
   supply current at typ from 0.180 to 0.278 mA against the 0.3 mA limit,
   and the inn device, which carries the whole tail in a deep droop, gave
   more charge to the hold cap: ref read 2.13 mV after the return from
   0.50 V at hot_low, channel 3, against the 2 mV row. The shorter mux PMOS
   met the same monitor rows without either cost (The 1 ns fall at code 31
   in the monitor bench), so the first stage keeps its 60 uA and 15 kOhm.

Mux and ladder
--------------

Mux switch sizing
   At ss, 1.08 V, -40 C a minimum-length channel reached 15 kOhm at 0.54 V, and
   at ff, 1.32 V, 125 C almost all off leakage came from the NMOS of the output
   gate (5.1, 15.5, 28 and 36 nA per um at L = 0.13, 0.2, 0.3 and 0.5 um). The
   chosen channel is 8/0.5 NMOS and 28/0.2 PMOS at the rail side, 2/0.5 NMOS and
   28/0.2 PMOS at the output side: 1.61 kOhm at 0.65 V at slow and 73 nA of
   leakage a channel at fast (hand runs, table in the datasheet when written).

   The PMOS length was later cut from 0.2 to 0.13 um at the same 28 um. The
   resistance a micron at 0.65 V at slow is nearly flat in length (2.33 kOhm at
   0.2 um and 2.56 kOhm at 0.13 um for a 10 um device), while the charge the
   device draws at 0.96 V at fast falls by a third (31.8 to 21.1 fF for 10 um),
   hand runs of single devices. The channel reads 1.75 kOhm at 0.65 V at slow
   (5.92 kOhm at 0.54 V, reported) and the off-channel error at fast is
   -0.27 mV (signoff sim mux, slow, and offchannel, fast, commit 3e494ff). The
   reason is the sense path's charge (Fast droop, charge on the sense path).

Tap error at fast
   Junction leakage of the tree PMOS flows into the string and lifts code 0.
   With 4 um PMOS at every level it was 0.62 mV at fast (hand run). With the
   8 um PMOS of levels 2 to 5 it is 0.81 mV at fast and 0.51 mV at hot_low
   (hand runs, ladder alone), inside the tap budget of 2 mV. The bare string
   is exact to 0.3 uV.

Tree switch resistance
   At ss, 1.08 V, -40 C and code 0 each tree switch with a 4 um PMOS measured
   3.83 to 4.39 kOhm, 20.5 kOhm for the whole path (hand run), under the
   11 kOhm a switch that R7 allows. Levels 2 to 5 now have 8 um PMOS. A
   later hand run pulled 1 uA from the hold cap node at code 0 and read the
   drop across each switch. It gives 7.36 kOhm for level 1 and 4.22 to
   4.97 kOhm for levels 2 to 5 (25.7 kOhm for the path) at slow, against
   7.36 to 9.83 kOhm (42.8 kOhm) for the old tree in the same run, and
   1.29 to 2.29 kOhm a switch at fast and hot_low. That method reads about
   twice the first run's values, which agree with the measured time
   constant, so we take it as a ratio only. The path falls to 0.60 of the
   old one, and every switch stays under 11 kOhm by either method.

Hold cap and code-change settling
   The first ladder had a 5 pF hold cap, sized for the 5 fC that the dynamic
   PA1 drew from ref in a fast droop. It settled from a code 31 to 0 step to
   within 0.5 mV in 1.77 us at slow (time constant 199 ns), which made the
   logic's masks 512 and 640 cycles and the cosim 6.3 us long.

   PA1 is now biased all the time, and the charge it draws is much smaller.
   The trip bench's third ramp starts straight after a fall from 1.1 V and
   reads ref at the trip. With 5 pF, ref there was 0.52 mV below the tap at
   slow, code 0 (signoff sim trip, slow, extracted core). With 1 pF it is
   0.77 mV below, and the trip points of the three ramps move by at most
   0.25 mV between the two caps at codes 0, 15 and 31 (same runs). The hold
   cap is therefore 1 pF.

   The string's own resistance at the tap (about 23 kOhm at code 0) and the
   parasitic capacitance of the tree and the replica path now set much of the
   settling, so a smaller cap gains less than its ratio. In hand runs of the
   ladder alone at slow, the 31 to 0 step settled in 437 ns with 1 pF and
   4 um PMOS, in 387 ns with 8 um PMOS on levels 2 to 5, and in 118 ns with no
   hold cap at all. We keep the string at 10 uA from the 1.0 V reference.

   With the clocked comparator on ref (``make settle``, schematic), the worst
   power-up from an empty cap is 502.5 ns and the worst full-scale step
   387.3 ns, both at slow, code 0 (doc/settle.rst), against 2372.5 and
   1772.3 ns before. The masks are those plus at least 20%: RESET_MASK is
   128 cycles (640 ns) and CODE_MASK 96 cycles (480 ns).

Ladder at 20 uA
   The 3 pF hold cap that keeps ref within 2 mV after a deep droop (next
   note) made the reference settle from an empty cap to code 0 in 1327.5 ns
   and after a step from code 31 in 972.3 ns at slow, so the masks were 320
   and 240 cycles and the cosim and power-up decks ran about twice as long
   as with 1 pF. Ref's source resistance at code 0 is the string at the tap
   (65 kOhm against 35 kOhm, about 23 kOhm), the tree (about 13 kOhm at
   slow) and the replica (about 2.6 kOhm), so the string sets most of it.
   The string unit is now twice as wide (2/3.62 um rppd, about 0.5 kOhm),
   so the string draws 20 uA from vref and its resistance at every tap
   halves, and the tree PMOS are twice as wide (8 um on level 1, 16 um on
   levels 2 to 5). The replica keeps the 1 kOhm unit, since it stands for
   the rail source. The wider unit also halves the mismatch of each unit's
   resistance.

   At slow, code 0 ref now settles from empty in 822.5 ns and after the
   step in 552.3 ns (signoff sim offline/settle.toml settle, slow, code 0,
   on the ladder of commit 0813f4a with the settling deck's earlier 2.5 us
   run). The tree's junction leakage grows with its width, but it flows
   into a string of half the resistance, so the tap error at fast went from
   0.81 to 0.73 mV (signoff sim taps: -0.014, -0.004, 0.728 and 0.470 mV at
   typ, slow, fast and hot_low on the same ladder). The masks follow from
   ``make settle`` (Hold cap and code-change settling, above).

   Attempt, tree of PMOS only (not kept). At slow the tree NMOS do not
   conduct between 0.65 and 0.96 V, and the 62 of them are a fifth of the
   MOS devices that every bench of the whole monitor evaluates at each time
   point. Without them the step still settled in 972.3 ns, but the power-up
   from an empty cap took 2132.5 ns, and 1682.5 ns with the NMOS kept on
   levels 2 to 5 only, against 1327.5 ns with all of them (signoff sim
   offline/settle.toml settle, slow, code 0, 1 kOhm string). While the cap
   is near 0 V the PMOS of the low end of the path have their sources too
   low to conduct, and the NMOS carry the charge, so they stay.

Reference after a deep droop (V2)
   With the 1 pF hold cap behind the replica, a deep droop moved ref far
   from its tap. In the droop deck with the deep droops (signoff sim droop,
   extracted core, on the uncommitted tree of branch droop at a89fb3e), ref
   at hot_low, channel 3 fell 3.4 to 3.8 mV as the rail fell to 0.70 or
   0.50 V and stood 11.5 mV high at the evaluation 0.6 ns after the 1 ns
   return from 0.50 V. At typ, channel 0 the 100 ps falls from 1.0 and
   1.1 V, which turn the inn device on from off, left ref 4.9 mV low, and the
   rises back to 1.1 V left it 6.7 mV high. The charge reaches the hold cap
   through the replica (a unit resistor and a mux channel, about 2.6 kOhm),
   so while it flows ref sits above the hold cap node by the drop across the
   replica (10 mV at the peak after the return from 0.50 V), and the rest is
   the charge on the 1 pF, which the tree and the string drain in tens of
   nanoseconds. A larger cap in the same place only shrinks the second part.

   Each attempt below changed only the hold capacitance and where it sits,
   with the same droop deck (signoff sim droop on copies of that tree,
   extracted core). The figure is reference_error_mv, the largest distance
   from the still value over the 13 moves.

   ============================== ================== =============
   Hold capacitance               hot_low, channel 3 typ, channel 0
   ============================== ================== =============
   1 pF behind the replica        11.50 mV           6.73 mV
   3 pF behind the replica        9.34 mV            6.92 mV
   1 pF behind, 1 pF on ref       4.17 mV            1.89 mV
   1 pF behind, 2 pF on ref       2.45 mV            1.43 mV
   1 pF behind, 3 pF on ref       1.69 mV            not run
   3 pF on ref, none behind       1.92 mV            1.35 mV
   ============================== ================== =============

   A cap on ref takes the charge where it enters, so no drop across the
   replica reaches inn, and what is left is the charge over the whole
   capacitance. The hold cap is now 3 pF of MIM on ref, with the replica
   between the tree and the cap. That is the smallest of these that holds
   2 mV at hot_low, the worst corner, and a cap behind the replica buys less
   than the same cap on ref, so none is kept there. With the drawn core
   after the PA1 drain rework the row reads as below (signoff sim droop,
   extracted core, merge commit 6fc8adc), and 1.91 mV at the crossing ff,
   125 C, 1.08 V with bcs passives, channel 3 (signoff sim on
   crossings/pepper_trip_crossings.toml, same commit). The other crossings
   were not run.

   ======= ========= =========
   Corner  Channel 0 Channel 3
   ======= ========= =========
   typ     1.33 mV   1.21 mV
   slow    1.25 mV   1.00 mV
   fast    1.33 mV   1.26 mV
   hot_low 1.18 mV   1.93 mV
   ======= ========= =========

   Since inn now sits on the cap, it no longer sees the rail source's
   impedance, and the common-mode kick of each evaluation reaches inp alone
   (R2). With the continuously biased PA1 that kick is under 1 mV at the mux
   output, and the trip error moved by no step of the bench: 1.25 to
   1.75 mV at fast, code 0, and 0.5 to 1.0 mV at hot_low, code 31 (signoff
   sim trip, extracted core, commit 8639f2b), against the same ranges in the
   CI run on commit 0026eb6. The replica now only adds about 2.6 kOhm to a
   path of about 50 kOhm, and could go.

   The cost is settling. At slow, code 0 ref now needs 1327.5 ns to settle
   from an empty cap and 972.3 ns after a step from code 31, against 502.5
   and 387.3 ns (signoff sim offline/settle.toml settle, slow, code 0,
   schematic, commit 299ed26; the settling deck now runs 2.5 us). These two
   runs were the worst of the ten corners and crossings before, and the
   other 38 runs of make settle were not repeated, so doc/settle.rst still
   holds the 1 pF figures. With 20% on top the masks are RESET_MASK 320
   cycles (1.6 us) and CODE_MASK 240 cycles (1.2 us). The logic bench passes
   with them (9 cases, 0 failures, 0 unknowns after reset, make logic) and
   the planted short channel mask still fails 17 checks. The cosim deck now
   simulates 3.34 us in place of 1.66 us and the power-up deck 352 cycles
   in place of 160, so both take about twice the CPU time. At slow the
   cosim judged 99 captures with none wrong and no droop missed, in 425 s
   with one other run on the machine against 204 s before (signoff sim
   cosim, slow, extracted core, merge commit 6fc8adc). The power-up deck at
   slow judged 32 captures after the mask in both cases with none wrong, in
   155 and 176 s (signoff sim powerup, slow, same commit), and its other
   corners were not run. The masks widen the logic's counter to 9 bits, and
   the routed logic keeps 0.2385 ns of setup slack at slow and 0.1303 ns of
   hold slack at fast with no route violation (make flow, NUM_CORES=2, same
   commit), against 0.2505 and 0.1348 ns in the CI run on commit 0026eb6.
   A PA1 clamp that keeps the inn device out of deep triode would cut the
   charge, and with it the cap and the masks.

   The faster ladder (Ladder at 20 uA, above) cost margin here. With the
   3 pF cap ref read 2.099 mV at hot_low, channel 3 on the extracted core
   and 2.046 mV on the schematic core, against 1.944 mV with the 1 kOhm
   string, while every other corner and channel read 0.81 to 1.06 mV on the
   schematic core (signoff sim droop, hot_low, channel 3, and droop
   --schematic at every corner, on commit 0813f4a). At code 31 the ladder's
   source resistance is only a few kOhm, so ref takes back during the 20 ns
   droop more of the charge that the inn device drew, and more of it stands
   on the cap when the device gives it back. The cap is now 3.5 pF
   (48.3 um square), which reads 1.79 mV there (signoff sim droop, hot_low,
   channel 3, extracted core, same ladder). At slow, code 0 ref then settles
   from empty in 942.5 ns and after the step in 632.3 ns (signoff sim
   offline/settle.toml settle, slow, code 0), so RESET_MASK is 240 cycles
   and CODE_MASK 160, multiples of 16 at least 20% above both (commit
   40f7f51). ``make settle`` on commit ce70dff then found the power-up
   slowest at slow (942.5 ns) and the step slowest at ss, -40 C, 1.32 V
   (637.3 ns, 632.3 ns at slow), both inside the masks with 20% to spare
   (doc/settle.rst). The cosim now runs 2.54 us and the power-up deck 272 cycles.
   The logic bench passes with these masks (9 cases, 0 failures, 0 unknowns
   after reset, make logic), and with the planted short channel mask it
   reports 3 failed cases and 17 failures.

Fast droop
----------

The rule for a trip fault asks the first evaluation starting 0.5 ns or more
after a droop crosses the threshold by more than 10 mV to catch it. The droop
bench holds the rail at 1.0 V, then 1.1 V, and drops it in 100 ps to 15 mV
below the threshold 0.5 ns before an evaluation, then drops it from 1.1 V with
a 1 ns edge. It is the project's own row fast_droop_faults.

Attempt 1
   With an early comparator draft (PA1 8u/0.5u pair, 30 kOhm loads) the monitor
   bench, where these events first ran, missed the 100 ps falls from 1.0 and
   1.1 V at codes 0, 10 and 21 and the one from 1.1 V at code 31 (signoff sim
   monitor, typ). A later draft missed the 1 ns fall from 1.1 V on every
   channel.
Attempt 2
   The faster PA1 (60 uA, 15 kOhm) catches the fall from 1.0 V at code 31 but
   misses it at code 0, and misses both falls from 1.1 V at code 0 and the
   100 ps one at code 31: 3 and 1 faults (signoff sim droop, typ). The sense
   node then settles with a tail of about 0.7 ns through the mux (from 1.0 to
   0.635 V it reaches 0.711 V at the evaluation edge and 0.650 V only 0.8 ns
   later), so the decision at about 0.4 ns into evaluation reads a healthy rail.
   The falls from far above the threshold were moved from the monitor bench
   into their own droop bench so that they stay in as a listed miss while the
   monitor bench keeps its other events.

Attempt 3
   Halving the output-side PMOS of each channel (28u to 14u, and the same in
   the replica) cut the sense node capacitance from 97 to 69 fF at 0.65 V
   (AC at 10 GHz, slow, hand run) and brought the sense node 10 mV lower when
   the decision is made (0.665 against 0.675 V, threshold 0.650 V), which is
   still a miss. It raised the on-resistance at 0.65 V at slow from 1.61 to
   2.42 kOhm (signoff sim mux), over the 2 kOhm that the plan budgets, so it was
   not kept. Tying the rail-side PMOS wells to their rail removes the body
   effect but moved the sense node by only 5 mV (hand run).

Bound
   At ss, 1.08 V, -40 C the selected channel is 0.89 kOhm on the rail side and
   1.07 kOhm on the output side at 0.63 V, and NMOS and PMOS give about
   32 kOhm um each there (hand run, 10 mV across single devices). The rail
   node, the middle node and the sense node carry about 22, 41 and 97 fF, the
   last including the three off channels, 17 fF of comparator input and the
   wire. The Elmore time constant of the path is then
   1k (22 + 41 + 97 fF) + 0.89k (41 + 97 fF) + 1.07k (97 fF), about 0.44 ns,
   which matches the 0.45 to 0.6 ns tail seen in the droop bench. Scaling both
   switch widths moves only the terms that depend on width, because each
   switch's resistance times its own capacitance does not change with width.
   The best widths from that sum (about 40 um rail side, 12 um output side) give
   about 0.31 ns. A 100 ps fall of 365 mV must come within 15 mV of its end, so
   it needs 3.2 time constants, about 1.0 ns even at the best widths, before a
   decision that is taken about 0.3 ns into an evaluation which starts only
   0.5 ns after the crossing. No sizing of this mux reaches it. Only a switch
   with more gate drive at 0.65 V at slow (a boosted gate) would, and that is a
   change of architecture. The row stays printed as unmet with its best
   figure, 3 faults at code 0 and 1 at code 31.

Charge on the sense path (U3)
   The bound above summed about 160 fF of node capacitance. The charge deck
   (benches/sense_charge.sp, ``signoff sim offline/datasheet.toml
   sense_charge``) measures it instead. It holds the clock in reset, lets the
   rail of channel 3 fall from 1.1 V to 0.94 V in 1 ns and integrates the rail
   source's current over the settled fall, less the settled current, because
   hot the off channels leak about 240 nA through the source. It then splits
   the charge with an ammeter at the comparator input and with the mux
   devices' own capacitances from the model, averaged over five operating
   points on the step. PSP reports the gate overlap apart from the intrinsic
   capacitance, and the first split, which left the overlap out, missed about
   a third of the total. With it the parts sum to the measured total within
   1.3%, and within 5% at hot_low after the change below. Each cell gives fF a
   volt before (PMOS 0.2 um, commit 47139eb) and after (PMOS 0.13 um, commit
   3e494ff), extracted core.

   ============================== ============= ============= ============= =============
   Part                           typ           slow          fast          hot_low
   ============================== ============= ============= ============= =============
   Measured total                 292.4 / 232.7 299.4 / 240.3 310.5 / 250.2 299.8 / 230.4
   On channel, gates              145.7 / 94.2  143.0 / 92.0  170.3 / 118.3 147.9 / 95.8
   On channel, junctions and body 42.9 / 34.8   45.3 / 37.2   43.0 / 34.8   46.1 / 36.7
   Off output gates, overlap      36.5 / 36.6   36.7 / 36.8   36.2 / 36.2   38.0 / 38.0
   Off output gates, junctions    23.5 / 23.5   25.6 / 25.6   22.0 / 21.9   24.6 / 24.5
   Comparator input               38.7 / 38.7   43.7 / 43.7   34.1 / 34.1   42.3 / 42.3
   Wire                           5 / 5         5 / 5         5 / 5         5 / 5
   ============================== ============= ============= ============= =============

   So U3's 290 to 320 fF a volt holds, and half of it is the gates of the
   selected channel. At fast and 0.96 V each 28/0.2 PMOS drew 86 fF (42 fF
   intrinsic, 26 fF of overlap, 18 fF of junction) and the 8/0.5 NMOS 42 fF,
   since at 1.32 V it is partly on there (hand run of the same operating
   points). At the top code the channel is only 0.24 kOhm at slow and
   0.18 kOhm at fast (0.96 V, signoff sim mux, commit 3e494ff), so the time
   constant is nearly the 1 kOhm source times the whole charge, and only less
   charge shortens it. A shorter PMOS does that
   for little resistance (Mux and ladder, mux switch sizing). Narrowing the
   PMOS is bounded by the 2 kOhm at 0.65 V at slow. Moving width between the
   rail side and the output side gains under 2% at equal resistance when the
   per-micron figures above are summed, because the off output gates add only
   about 0.6 fF a micron each, so it was not run.

Second rows
   The same falls are judged at the first evaluation starting 1.5 ns or more
   after the rail passes 10 mV below the threshold (own row
   fast_droop_late_faults, the droop bench's post runs measure.faults twice).
   At slow, channel 0 it has no fault (signoff sim droop). Falls from 1.1 V to
   20 mV below the threshold with 3 ns and 10 ns edges run in their own deck
   (benches/droop_edges.sp, own row droop_edge_faults). At slow, code 0 the
   3 ns fall is missed (signoff sim droop_edges): the sense node is still
   65 mV above the rail when the rail passes the threshold, and 28 mV above it
   when the evaluation starts. It is the same time constant as above, so the
   case stays in as a listed miss. At typ the same fall is missed too: the
   sense node lags the rail by 67 mV at the crossing, a time constant of about
   0.43 ns at that slope. Channel 3 (code 31), the 10 ns edge at code 0 and
   every case at fast are caught (signoff sim droop_edges). With a linear
   1 kOhm switch and 100 fF in place of the mux (hand run) the same fall is
   caught, and with 2 kOhm it is missed.

Slow-edge attempts
   Each attempt was a hand run of the droop_edges deck at typ, channel 0.
   (1) Output-side PMOS halved to 14u: the sense node is 7 mV lower at the
   evaluation start (0.651 against 0.658 V), still missed. (2) The widths that
   minimise the Elmore sum (40u rail side, 12u output side): 0.653 V, missed.
   (3) PA1 loads cut to 20 and 14 um of rppd, for a faster first stage: missed,
   so the comparator is not what holds the decision back. Swapping source and
   drain of the mux PMOS, so that the smaller junction faces the sense node,
   moved it by 1 mV. None was kept.

Deep-droop returns
   The droop deck's four returns from 0.70 and 0.50 V to 11 mV above the
   threshold are missed at 0.5 ns on both cores: at code 31 both returns at
   every corner, at code 0 the one from 0.50 V. The sense node is the cause.
   At hot_low, channel 3 it still sits 38 mV under the rail (0.933 against
   0.971 V) when the evaluation 0.6 ns after the return from 0.50 V starts,
   which is the time constant of the mux path that bounds the fast falls,
   and ref is within 1.3 mV of its still value there (3 pF hold cap on ref,
   signoff sim droop, hot_low, channel 3, extracted core, commit f095857).
   Judged 1.5 ns after, the returns that end 1.5 ns before an evaluation are
   caught on the schematic core at every corner, and the one from 0.50 V is
   missed on the extracted core at fast and hot_low, channel 3. There the
   sense node has passed ref 0.3 ns before the evaluation and leads it by
   4.7 mV (hot_low) and 4.9 mV (fast) when it starts, with ref 1.9 and
   1.3 mV above its still value, so the drawn PA1 is still in overload from
   the droop (V1). fast_droop_late_faults is therefore missed at those two
   corners by the comparator, not by the sense path.

Schematic against extracted core (V3)
   A miss is put down to the sense path only when the schematic core misses
   it too. Both benches ran at the four corners on channels 0 and 3 with the
   3 pF hold cap on ref: the extracted core before the PA1 drain rework
   (commit f095857) and after it (merge commit 6fc8adc, layout rebuilt), and
   the schematic core (signoff sim --schematic, commit 5fe8078 for droop and
   6fc8adc for droop_edges; the rework changed no schematic). Each cell gives
   the misses at 0.5 ns. The falls are the 100 ps falls from 1.0 and 1.1 V
   (F1.0, F1.1), the 1 ns fall from 1.1 V (F1n) and the returns from 0.70
   and 0.50 V ending 0.5 ns (R.70, R.50) or 1.5 ns (L.50) before an
   evaluation. The late row misses exactly the L.50 entries.

   ======== ======= ======================== ======================== ========================
   Bench    Channel Extracted, before rework Extracted, after rework  Schematic
   ======== ======= ======================== ======================== ========================
   droop    0       F1.0 F1.1 F1n R.50,      the same, every corner   the same, every corner
                    every corner
   droop    3       typ: F1.0 F1.1 F1n R.70  typ, slow: F1.1 R.70     typ, slow, hot_low: F1.1
                    R.50; slow: F1.1 R.70    R.50; hot_low: F1.1 R.70 R.70 R.50; fast: F1.0
                    R.50; fast, hot_low:     R.50 L.50; fast: F1.1    F1.1 R.70 R.50
                    F1.0 F1.1 F1n R.70 R.50  F1n R.70 R.50 L.50
                    L.50
   edges    0       not rerun                3 ns fall at typ, slow,  3 ns fall at typ, slow,
                                             hot_low                  hot_low
   edges    3       not rerun                none                     none
   ======== ======= ======================== ======================== ========================

   So the sense path owns the 100 ps falls, the 1 ns fall at code 0, the
   returns judged at 0.5 ns and the 3 ns fall at code 0. The drawn
   comparator still owns two misses that the schematic catches: the 1 ns
   fall from 1.1 V at code 31 at fast (0.5 ns) and the return from 0.50 V at
   code 31 at fast and hot_low (1.5 ns). At fast, code 31 the schematic
   misses the 100 ps fall from 1.0 V that the extracted core catches. After
   the rework the 10 ns fall at code 0 and the code 31 falls of the edge
   bench are caught, where the CI run on commit 0026eb6 missed them. The
   reference row holds at every run: at most 1.93 mV after the rework
   (hot_low, channel 3), 1.92 mV before it and 1.88 mV on the schematic
   core.

   With the mux PMOS at 0.13 um and the 20 uA ladder both cores miss the
   same evaluations, at every corner: at channel 0 the 100 ps falls from
   1.0 and 1.1 V, the 1 ns fall from 1.1 V and the return from 0.50 V, at
   channel 3 the 100 ps fall from 1.1 V and the returns from 0.70 and
   0.50 V, all at 0.5 ns, and in the edge bench the 3 ns fall at code 0 at
   typ, slow and hot_low. Nothing is missed at 1.5 ns. The extracted runs
   are the signoff run on commit d629179 (3.5 pF hold cap), the schematic
   runs signoff sim droop and droop_edges --schematic at the four corners
   on commit 0813f4a (the same circuits with the 3 pF hold cap), where the
   same evaluations were missed at every corner. So every miss that is left
   belongs to the sense path, and the drawn comparator owns none.

The 1 ns fall at code 31 in the monitor bench
   In the monitor bench the rail of channel 3 falls from 1.1 V to 0.94 V in
   1 ns (131 to 132 ns, threshold 0.96 V), and the first evaluation that must
   catch it starts at 132.59 ns. It read healthy at fast on the extracted
   core, 1 fault of 80 (signoff sim monitor, fast, channel 3, commit
   31c930d), and 1 fault at every corner in the CI run on commit 0026eb6.
   The schematic core caught it at fast in the same run on 31c930d. A hand
   run of that deck with the sense node and ref saved shows the race: the
   sense node crossed ref 0.55 ns after the rail passed 0.96 V, only 0.17 ns
   before the evaluation, and the drawn PA1 needs a few tenths of a
   nanosecond more to leave the overload of the 1.1 V plateau (V1).

   The kept attempt takes charge off the sense path, since the comparator is
   drawn and the mux is not. With the switch PMOS at 0.13 um (charge on the
   sense path above) the sense node crosses ref 0.37 ns after the rail at
   fast (0.35 ns before the evaluation) and 0.33 ns after it at hot_low
   (0.40 ns before), hand runs of the same deck on commit 3e494ff. The runs
   below are signoff sim on that commit or on later ones that changed only
   comments and documents, extracted core unless named.

   ======================================== ============================================
   Run                                      Result
   ======================================== ============================================
   monitor, channel 3                       0 faults at typ, slow, fast and hot_low
   monitor, channel 3, schematic core       0 faults at fast and hot_low
   monitor, channels 0 to 2                 0 faults at typ, slow, fast and hot_low
   monitor, channel 3, two crossings        0 faults at ss, 125 C, 1.08 V and at ff,
                                            125 C, 1.08 V, bcs passives
                                            (crossings/pepper_trip_crossings.toml)
   droop, channel 3                         3 faults at fast and at hot_low, late row 0,
                                            reference error 1.27 and 1.94 mV
   mux, slow                                1.75 kOhm (0.65 to 0.96 V)
   offchannel, fast                         -0.27 mV
   kickback, codes 0 and 31                 0.38 to 0.63 mV over the four corners
   trip, code 31                            -0.125 to 0.5 mV over the four corners
   channel                                  0 wrong captures at every corner
   droop, channel 0                         4 faults at fast and at hot_low, late row 0,
                                            reference error 1.33 and 1.18 mV
   droop_edges, channel 0                   1 fault at typ, slow and hot_low (the 3 ns
                                            edge), none at fast
   droop_edges, channel 3                   0 faults at every corner
   ======================================== ============================================

   The droop bench now catches the 1 ns fall from 1.1 V at fast, and the
   return from 0.50 V judged 1.5 ns after it at fast and hot_low, which the
   drawn core missed on merge commit 6fc8adc (table above). Its three faults
   at channel 3 are the 100 ps fall from 1.1 V and the returns from 0.70 and
   0.50 V judged at 0.5 ns, which the schematic core misses too. At channel 0
   the droop bench keeps its four faults (the 100 ps falls from 1.0 and
   1.1 V, the 1 ns fall and the return from 0.50 V), and the edge bench now
   misses only the 3 ns fall at code 0, where the CI run on commit 0026eb6
   missed the 10 ns one too and one fall at code 31 at hot_low. Over the fall
   from 1.1 V to 0.63 V at code 0 the sense path draws 237, 255 and 251 fF a
   volt at typ, fast and hot_low (signoff sim offline/datasheet.toml
   sense_charge --at code=0, commit 6cfc5a9, extracted core); at
   slow an operating point of that run did not converge. The other
   lever, starting PA2 a little later inside the evaluation so that PA1
   settles first, was not needed and was not tried.

Layout
------

Metal1 notches at the tie-ring corners
   The bridges between tap strips were sized by hand and left M1.b notches.
   They now take the tap strip's own Metal1 size.

PA1 dummy fingers counted by LVS
   LVS found 18 NMOS against 16, because each dummy had its gate on vss. LVS
   drops a dummy only when drain, gate and source are one net, so each dummy
   gate now ties to the drain it sits on.

SalBlock spacing between load strips
   The rppd load strips broke Sal.b (0.42 um) at a 1.3 um pitch. The pitch is
   now 1.4 um.

Small-area and merged-via errors
   Short lanes broke M2.d and neighbouring vias merged (V1.a), and some pins
   fell off grid. Short lanes now have a minimum length, vias closer than
   0.49 um share one via and every coordinate is snapped to 10 nm.

First extracted core never decided
   node1 and node2 carried 8.5 and 13.9 fF, and charge1 and charge2 5.1 and
   7.8 fF, because lanes were ordered before the rows were placed and risers
   were placed in alphabetical order. Risers of each pair are now mirrored,
   vdd and tail get two mirrored risers, pairs are nested around the other
   nets, and a pair whose nets stay on their own sides shares one lane cut at
   the centre. The typ latency on bare sources went from 0.878 to 0.74 ns.

Follower placement and offset
   With the PA1 followers between the two halves of the input pair the
   extracted core had 1.8, 1.3 and 2.9 mV of systematic offset at typ, slow
   and fast (hand runs on the extracted deck, inp ramped 3 mV either side over
   60 cycles). Mirrored at the ends of the latch NMOS row it had 0.5, 0.3 and
   0.8 mV, for about 20 ps more latency, so the followers sit there. Moving
   lanes alone moved the offset between about -2.2 and +3 mV, and one order
   never decided at fast, because one femtofarad more on node1 or charge1 than
   on its partner is enough.

Wiring and latency
   The extracted core is slower than the schematic: core_latency_ns 0.964,
   0.758 and 0.598 ns at slow, typ and fast against 0.729, 0.568 and 0.456 ns
   on the schematic (signoff run signoff/core.toml). With every wiring
   capacitance removed from an earlier extraction the slow figure was 0.61 ns
   against 1.01 ns with it, so the comparator wiring costs about 0.31 ns and
   phase_gen's about 0.075 ns there (hand runs).

Extracted core in the monitor
   With the extracted comparator and phase_gen the worst latency at 1.2 V went
   from 0.645 to 0.867 ns (slow, code 0), so the 0.8 ns stretch row is missed,
   and at the corner supply from 0.729 to 1.037 ns (slow, code 0), against
   2.2 ns. Kickback fell from 1.45 to 0.95 mV (fast, code 0) and the trip error
   rose from 1.13 to 1.88 mV (fast, code 0), the 0.3 to 0.8 mV of systematic
   offset left by the layout. The slower decision also loses the 10 ns fall at
   code 0 at typ and slow in droop_edges, which the schematic caught. The
   extracted nets with the most wiring are node1 and node2 (8.2 fF each), the
   PA1 drains (6.4 and 7.0 fF), level1 and level2 (6.9 fF) and charge1 and
   charge2 (5.3 fF) (signoff extract, comparator). Resizing the sr_latch alone
   gained at most 20 ps at slow (hand runs), so shorter latch and PA1 wiring is
   the next step for the stretch row. Figures from the CI run on commit 27833e9
   against the schematic runs named above.

PA1 drain wiring
   The pair is drawn D | ABBA | BAAB | D. Each half is one diffusion of four
   fingers that ends on drain strips, and each dummy is a finger on its own
   diffusion, its drain, gate and source joined on Metal1 and strapped to
   the vss ring, so no lane carries it and LVS drops it. A dummy must never
   sit on a signal net, because Magic gives a device whose terminals are all
   on one net the whole diffusion of that net.

   The bleeds and their diode left the foot of the PMOS well for a small
   n-well of their own just above the pair, drawn side by side like the
   loads (D 1 1 1 1 P P 2 2 2 2 D), so each bleed drain keeps to its side
   and both share one lane cut at the centre. Their vdd strips drop straight
   onto the ring. The followers moved from the latch NMOS row into the bias
   row beside their sinks, just above the bleed well, so each drain riser
   runs 22 um from the lane under the pair to the follower gates, where it
   ran about 40 um to the bleeds before. The tail strips of each pair half
   are joined on Metal2 across the pair itself, so the lane under the pair
   carries only the two drains.

   The drains cross the centre line there, so each needs its own lane, and
   every drain drop there runs on to the far lane (a Metal1 stub), so both
   drains carry the same Metal1 whichever lane is nearer. The lane order of
   that channel and of the bias row's channels is given by hand in
   layout/core.py, with an empty lane between a drain lane and the tail,
   ibias or pbias lane. pbias, ibias and vss now have mirrored pairs of
   risers, and the two risers of a pair take the span of both. Each drain
   carries 7.4 fF of wiring (1.8 fF to vdd, 1.6 to 1.7 fF to vss, 1.2 to
   1.3 fF to the tail and 1.15 fF between the drains) against 13.0 and
   14.0 fF before. The comparator grew from 2765 to 3423 um2, and
   core_latency_ns fell from 0.850, 1.105, 0.662 and 0.824 ns to 0.807,
   1.032, 0.630 and 0.788 ns at typ, slow, fast and hot_low (signoff run
   signoff/core.toml, SIGNOFF PASS, commit a3f24f3).

   Wiring capacitance of each mirrored pair, extracted (signoff run
   signoff/core.toml), before on commit a89fb3e and after on commit a3f24f3:

   ================= ================ ================
   Nets              before, fF       after, fF
   ================= ================ ================
   drain1, drain2    13.00, 14.03     7.41, 7.42
   level1, level2    7.25, 7.43       5.32, 5.31
   node1, node2      8.74, 8.87       8.54, 8.71
   charge1, charge2  6.03, 6.01       4.75, 4.70
   foot1, foot2      1.17, 1.18       1.21, 1.20
   reuse1, reuse2    1.51, 1.51       1.73, 1.73
   outp, outn        5.13, 5.68       4.49, 4.48
   inp, inn          3.18, 4.20       3.05, 3.23
   ================= ================ ================

Latch partners after the bias row change
   Moving the followers and the tail changed the bias row's channels, and
   the first redrawn core had 2.25, 1.25, 3.75 and 2.75 mV of systematic
   offset at typ, slow, fast and hot_low (signoff sim offset --samples 0,
   commit a8bf616), against 0.25 mV before. Averaging each coupling with its
   mirror in the extracted netlist by hand took fast from 3.75 mV to 0, and
   averaging only the couplings among charge1, charge2, node1 and node2 to
   0.25 mV. node1's lane crossed the centre just above the charge lane, so
   charge1 and node1 shared 1.26 fF against 1.02 fF for charge2 and node2.
   The charge lanes now sit between the two node lanes, in one lane with
   clk, every node and charge drop there and under the PMOS latch runs on
   to the farthest of those lanes, and an empty lane keeps ibias off the
   node lanes. The systematic offset is 0.25 mV at every corner and at
   0.65, 0.80 and 0.96 V (the bench's step, signoff sim offset --samples 0,
   commit a3f24f3). Note that the offset still moves by a millivolt for
   0.1 fF between the charge and node partners.

Own rule script
   Our LU.b measurement first built the reach of the ties as a Minkowski sum
   with a 512-sided disk, and one test took 27 s. The reach is now the ties
   themselves, a band either side of every edge and a disk on every vertex
   (0.15 s). A separation check between the wide parts and the whole layer
   found nothing when called in one order and the notch when called in the
   other, so the script runs one space check on the whole layer and classifies
   each pair against the wide edges. Note that our LU.b is stricter than the
   kit's deck: the deck flags an N+ shape only when no tie lies within reach at
   all, while ours flags any part farther than 20 um.

KLayout exit status
   KLayout exits with status 0 on SystemExit, so the layout scripts raise
   RuntimeError to fail a build. They also stop on a PCell that draws a finger
   without contacts (seen for a 0.255u/0.13u NMOS).

Model
-----

Latency taken after a large step
   The first latency run of the model stepped the rail from 30 mV above the
   trip point to 2, 5 and 20 mV below it. The 2 mV step was decided one
   evaluation late at typ (signoff sim model), because the PA1 outputs and
   the follower nodes still carried the 30 mV of the cycle before. The model
   now takes the latency as the latency bench does, with the rail alternating
   by the overdrive either side of the trip point every cycle, and reads the
   last decision of each overdrive: 0.828, 0.787 and 0.737 ns at 2, 5 and
   20 mV at typ, code 15 (hand run of the model's latency block).

Offset as a sum of device sensitivities
   The model reads the offset from the latch node difference at one instant
   early in regeneration, where it is linear in the input. Two nominal runs at
   plus and minus 1 mV give the slope, and one run a device with half a sigma
   of threshold or current-factor mismatch gives that device's share. At typ
   and 0.80 V the sum is 3.53 mV against 3.60 mV from the 50-sample offset row
   of the CI run on commit 27833e9, and each PA1 input finger gives 0.94 mV
   for one sigma (signoff sim model, typ). A first deck asked ngspice's meas
   for v(a,b), which it does not accept, so each node is measured on its own.

Model run time
   The model's trip search takes the same shortened fine ramp as the trip
   deck, and each mismatch sample stops its secant search once the next step
   would be under 0.1 uV, the floor the search already keeps. At slow the
   model took 207 CPU seconds in place of 213 and at typ 321 in place of 335,
   with every printed figure the same (signoff sim model, slow and typ, one
   ngspice at a time). Its block runs are otherwise short: the offset
   sensitivities take about 95 s a corner in 85 transients of 3 ns each, the
   trip search 39 s, the three kickback runs 40 s and the latency run 22 s
   (slow).

Whole-monitor spread at hot_low
   The model's sigma is its comparator offset sum with the tap and noise
   terms, and the sum is checked against mismatch samples at typ only. The
   design review found the whole monitor spreading more at hot_low: a
   falling trip error sigma of 5.4 mV at code 23 and 5.5 mV at code 31 over
   20 samples, against a model sum of 4.1 mV and 3.73 mV for the comparator
   alone at 0.96 V. To chase the difference the trip deck now also prints
   trip_fall_error_mv once a run, and with ``ramps=1`` it stops after the
   falling ramps. ``make spread`` runs 20 samples at codes 23 and 31 at
   hot_low (offline/spread.toml) and the model at hot_low, and prints their
   sigmas side by side (model/spread.py).

   All runs below are signoff sim on offline/spread.toml at hot_low, falling
   ramps only, extracted core, on commit 6b347d9 or the uncommitted tree
   after it (the trip deck was the same). The mux runs set the kit's
   mismatch flag (mm_ok=0) on devices of a copy of spice/mux4.spice. Each
   set of flags draws its own devices, so each row is an independent draw,
   except that codes 23 and 31 share their seeds.

   ========================================================= ==== ======= ========= ========
   Run                                                       Code Samples Sigma, mV Mean, mV
   ========================================================= ==== ======= ========= ========
   every device mismatched, seeds 1 to 20                    23   20      5.36      +1.28
   every device mismatched, ``--seed 2``                     23   40      4.31      +1.87
   both together                                             23   60      4.65      +1.67
   every device mismatched, seeds 1 to 20                    31   20      5.49      +1.19
   every device mismatched, ``--seed 2``                     31   20      4.40      +0.94
   both together                                             31   40      4.91      +1.06
   mux4 without mismatch                                     23   20      3.88      -0.36
   mux4 mismatched in the selected channel only              23   20      3.75      -0.33
   ========================================================= ==== ======= ========= ========

   The model at hot_low on the same tree (signoff sim model, hot_low) gives
   an offset sum of 4.11 and 4.13 mV at codes 23 and 31, tap terms of 0.32
   and 0.19 mV and a noise estimate of 0.40 mV, so 4.14 and 4.15 mV in all
   and 4.12 and 4.13 mV without the noise, which the samples do not carry.
   Its window there is 13.58 mV, as in the CI run. ``make spread`` reads
   the first draw at both codes and prints 5.36 and 5.49 mV against 4.14
   and 4.15 mV, covered at code 23 and not at code 31, where the model falls
   short of the 0.76 of the sampled sigma that 20 samples allow by 0.03 mV.

   The first rows repeat the review's figures exactly, since the seeds are
   the same. The second draw gives 4.31 and 4.40 mV. A sigma from 20
   samples lies within 0.69 to 1.32 times the true one in 95% of draws, so
   the first draw sits at the top of that range for a monitor of about
   4.1 mV, and the pooled 4.65 mV (60 samples, 95% interval 3.9 to 5.7 mV)
   and 4.91 mV (40 samples, 4.0 to 6.3 mV) both hold the model's figure.
   We then looked for a term in the paths around the comparator:

   - Static sense error of the mux alone with the rails behind 1 kOhm (one
     operating point, 20 samples): -0.31 mV nominal, sigma 0.015 mV. The
     off channels' leakage does not spread.
   - Ref at the decision, read in the same trip runs: sigma 0.31 and 0.33 mV
     in the two draws, against the model's tap term of 0.32 mV at code 23,
     so the hold cap, tree and replica add nothing beyond it.
   - Falling against rising trip point (all three ramps, ``--seed 2``, first
     20 samples): sigma 4.38 falling, 4.37 rising, 4.37 for their mean and
     0.11 mV for their difference. The offset bench averages both
     directions and the trip rows take the falling one, but the hysteresis
     does not spread.
   - Mux4 without mismatch, or with it in the selected channel only: 3.88
     and 3.75 mV, both within the range of the full draws.

   No path term reaches a millivolt, so we carry no new term in the model.
   The 3.9 mV that seemed to be missing came mostly from the draw of seeds
   1 to 20. Every one of the 100 falling trip errors lies between -7.9 and
   +11.9 mV, inside the model's window of 13.58 mV at hot_low. The pooled
   sigmas are still 13 and 19% above the model's offset and tap terms at
   codes 23 and 31, which these samples cannot tell from zero but which
   would take 2.2 to 2.7 mV in quadrature if real, and the mean falling trip
   error is 1.1 to 1.7 mV against a model systematic of 0.85 and 0.75 mV.
   A draw of a few hundred samples would settle it (about 45 CPU seconds a
   sample). If it keeps the monitor above the model, the off channels and
   the decoder (whose mismatch the two mux runs removed) are where to look
   next, although their static share is nil.

   With the comparator of branch pa1 (its commit 00f974e merged into this
   branch for one run, layout rebuilt, the merge not kept) the first draw at
   code 23 gives 4.41 mV and a mean of -0.70 mV (20 samples, same target
   and seeds). The redrawn comparator changes the extracted devices, so the
   draw is not the same one, and the model has not been rerun on it.

Logic
-----

XSPICE cuts trtol
   Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
   circuit. The first cosim hand run at typ took 1288 accepted points in
   30 ns, against 699 with the usual step control. At xtrtol=7, the other
   benches' value, the slow and fast runs passed but the typ run stopped on a
   timestep too small at 4.05 us, where ref falls through a rail after the
   code change; at 3 the typ run passed (18 minutes, 0 wrong captures of 99,
   signoff sim cosim, typ). The deck sets xtrtol=3.

Request on a clock edge
   In a first digital-only run, a channel request that moved at a rising clock
   edge was registered one cycle early. The cosim requests now move 0.6 ns
   after a falling edge.

Cosim run time
   The real masks need 6.3 us of simulated time (1260 cycles). With the
   project's reltol of 1e-4 the typ run took 29.7 minutes (signoff sim). At
   reltol 1e-3 a corner took 13.3 to 14.6 minutes with other runs sharing the
   machine and 11.7 minutes at slow with fewer, and the count of wrong
   captures was the same (0 of 99 at typ). KLU and a 2.5 ns print step gave no
   gain, because device evaluation takes 87% of the analysis time. The deck
   runs at reltol 1e-3, since every rail stays 15 mV or more from the
   threshold in force. A fourth attempt, Gear integration with xtrtol=7,
   stopped at typ on a timestep too small at 4.05 us as well (signoff sim
   cosim, typ, 9 minutes to the stop). A fifth, xtrtol=5, passed at every
   corner with 0 wrong captures in 12.7, 11.1 and 12.4 minutes at typ, slow
   and fast with only those three runs on the machine (signoff sim cosim,
   hand runs), no clear gain over xtrtol=3, which took 12.7, 12.9 and 14.1
   minutes with up to eight runs sharing the cores (CI run on commit
   135a6fc), so the deck keeps 3. The 10-minute aim was not met with those
   masks.

   The run is now shortened at its cause. With the 1 pF hold cap the masks are
   128 and 96 cycles in place of 640 and 512, and the deck places its events
   from the two mask values, so it simulates 1.66 us (332 cycles) with the
   same sequence and the same 99 judged captures. At slow it took 3.4 minutes
   (204 CPU seconds) with no other run of ours on the machine, with 0 wrong
   captures and no missed droop (signoff sim cosim, slow, extracted core).
   At typ it took 2.2 minutes with the same result.

   At hot_low the run with xtrtol=3 stopped on a timestep too small at
   228 ns, during the reset mask. The same deck with the 5 pF ladder passed
   that point, and xtrtol=2 and 5 both ran to the end, so the deck now sets
   2. With 2 the typ, slow and fast runs judged 99 captures with none wrong
   and no droop missed, in 181, 180 and 189 CPU seconds (signoff sim cosim,
   extracted core). At hot_low both runs judged 99 captures and found 16 and 22
   wrong, every one at code 31 with the rail 20 mV above 0.96 V, the false
   trips of the hot, low-supply case under the crossings below; every capture
   after the code change to 0 was right (signoff sim cosim, hot_low, extracted
   core).

Missing logic passes silently
   If the compiled logic is missing, ngspice only warns about mismatched port
   counts and runs with every logic output low. measure.cosim therefore fails
   unless at least 90 captures are judged and exactly the expected droops are
   found.

Cosim rails too far from the threshold
   The first cosim deck kept every rail 40 to 60 mV from the threshold and
   stepped the code from 15 to 5, so a code mask of about 50 cycles would
   have passed. Its channel change now goes from a rail 20 mV below 0.96 V to
   one 20 mV above, and the code steps from 31 to 0 with the rail 15 mV above
   the new threshold while ref falls through it (0 wrong captures at slow,
   signoff sim cosim, 11.7 minutes).

Trip path of the logic
   The flow script first constrained trip 2.2 ns after the rising edge, and
   setup was met with 1.6 ns to spare. A decision starts on the falling edge,
   so trip can arrive 4.7 ns after the rising edge, and timed that way the
   routed logic missed setup by 0.885 ns at slow, and by 0.637 ns after the
   flow repaired against the right constraint, because trip passed through
   about 1.2 ns of logic (NOR4, NAND4, XOR2) into the count register. Forming
   both next states from registers and picking with trip last still missed by
   0.62 ns, because synthesis restructured the logic. Now trip passes one gate
   into the droop flip-flop, and the flag and the count follow droop on the
   next edge: setup slack 0.260 ns at slow and 0.289 ns at fast (flow/run.py,
   hand run). A clear now wins over the capture that droop shows in the same
   cycle.

Unknown trip at every evaluation
   In the first run of the logic bench every case failed, because the monitor
   model gave an unknown decision at every evaluation. Icarus 13 returns 1 for
   $isunknown of a concatenation of module ports even when every bit is known.
   The model and the bench now test for unknown bits with a reduction XOR.

Reset in the break-before-make check
   The check that sel moves only while en is low flagged every reset asserted
   while en was high, because the reset values drop en and move sel in the
   same instant. The check now leaves out a cycle in which reset was asserted.
   Whether the mux sees a short overlap at an asynchronous reset has not been
   simulated.

One droop counted twice
   The onset detector of the event count compared droop with its value one
   cycle before, and droop is low through a mask, so a code or channel change
   inside one droop counted it again when the mask ended. The detector now
   keeps the last capture that counted and holds it through masked captures.
   The logic bench case change_inside_one_droop (a code change and then a
   channel change inside one droop, then a droop that ends inside a code
   mask and a new one after it) gave counts of 2 to 5 where 1 to 3 are right
   on the old logic (4 mismatches) and passes on the new. With the new logic
   every case passes (9 cases, 0 failures, 0 unknowns in the reset test,
   make logic), the planted short channel mask still applies and fails
   17 checks, and the routed logic has 0.2522 ns of setup slack at slow,
   0.1284 ns of hold slack at fast and no route violation (make flow,
   NUM_CORES=2). Note that a droop that ends inside a mask and a new one
   that starts before the mask ends count once, because masked captures
   carry no decision.

Edge count in the late channel change
   The case of a channel change late in a code mask first expected the droop
   one edge early. The bench counted from the wrong edge. The logic was right
   (first counted capture on edge 516).

ABC delay target
   The flow reads ABC's delay target from the SDC's literal ``set clk_period``
   value. The first SDC named the variable clock_period, so ABC ran with a
   target of 0. The SDC now uses clk_period, and the target is 5000 ps.

Untimed slack
   OpenSTA reports a slack of 1e30 when no path is timed, which would pass a
   row. The flow script rejects any slack of 1000 ns or more, and its timing
   session stops unless check_setup is clean. The clock tree's dummy load
   drives no net and is reported as unannotated after the SPEF is read, so
   the session allows that only for drivers with no load.

Routing tracks
   The closing notes' tracks (0.48 by 0.42 um on Metal1 to Metal5) with a
   0.3 layer adjustment cut global routing from 27 to 5 s but made detailed
   routing take 115 s against 42 s, so the platform's tracks are kept.

Crossings
---------

``make crossings`` ran every bench of the sign-off configuration once at
ss 125 C 1.08 V, ff -40 C 1.32 V, ff 125 C 1.08 V, ss -40 C 1.32 V, ss -40 C
1.08 V with bcs passives and ff 125 C 1.32 V with wcs passives, on the
schematic (table in doc/crossings.rst, commit 0ff3b18, 28 minutes of spec
check at five runs at a time). No run stopped on a convergence failure. Every
row that holds at the sign-off corners held there too, with two exceptions
that are already listed. fast_droop_faults reaches 2 faults at code 31 at ff,
-40 C, 1.32 V and 3 at ff, 125 C, 1.32 V with wcs passives, against 1 at the
sign-off corners. droop_edge_faults misses the 3 ns fall at code 0 at four
crossings (ss 125 C 1.08 V, ff 125 C 1.08 V, ss -40 C 1.32 V and ss -40 C
1.08 V with bcs passives). The channel change has one wrong capture, on the
fourth edge, at ss 125 C 1.08 V. The current reuse gains at every crossing,
0.36 ps at least (ss -40 C 1.32 V, 0.96 V) and 14.6 ps at ss -40 C 1.08 V with
bcs passives, where the lower rppd and MIM values bring clkbnew earlier. That
agrees with the analysis of the slow corner above.

Crossings on the extracted core
   ``make crossings`` on commit 51e370e ran every bench at the six crossings
   with the comparator and phase_gen extracted and the PA1 bleeds in place
   (26 minutes on eight cores, 206 CPU-minutes, doc/crossings.rst). No run
   stopped on a convergence failure. The model's trip window is at most
   15.07 mV (ff, 125 C, 1.08 V, bcs passives), where the schematic
   crossings had given 57.7 mV, and make crossings-model on commit efa88cb
   gave the same figures (doc/crossings_model.rst). Latency at 1.2 V reaches
   1.059 ns and at the crossing's own supply 1.241 ns (ss, 125 C, 1.08 V,
   code 0), kickback 0.66 mV, the trip error +1.75 mV and the supply current
   0.197 mA. The misses are those of the sign-off corners: the late decision
   at code 31 in the monitor bench at five crossings (late decision at code
   31, under Benches), the
   fast-droop row (1 to 3 faults) and the slow-edge falls at code 0 (up to
   2). The channel change has one wrong capture on the masked fourth edge at
   ss, 125 C, 1.08 V, ff, 125 C, 1.08 V and ff, 125 C, 1.32 V with wcs
   passives. The current reuse gains 21 ps or more at every crossing. The
   crossings ran before the current-reuse measurement began to judge every
   decision, so those six runs used the earlier measurement.

Crossings with the deep droops and the 20 uA ladder
   ``make crossings`` on commit 52f863f (51 minutes on eight cores shared
   with the settling and table runs, 219 CPU-minutes, doc/crossings.rst)
   ran every bench at the six crossings with the comparator and phase_gen
   extracted. The monitor bench, deep droops included, has no wrong or late
   decision at any crossing on any channel. The trip window is at most
   14.66 mV (ff, 125 C, 1.08 V, bcs passives), ref after a rail move at most
   1.72 mV (same crossing, code 31), latency at 1.2 V at most 1.006 ns and at
   the crossing's own supply 1.176 ns (ss, 125 C, 1.08 V, code 0), kickback
   0.63 mV, the trip error +1.25 mV, the tap error +0.86 mV and the supply
   current 0.196 mA. The cosim judged 99 captures at every crossing with
   none wrong, and the channel change has no wrong capture anywhere. The
   current reuse gains 7.3 ps or more at every crossing. Four rows miss
   there, each listed in signoff/pending: the fast-droop row and the 3 ns
   fall at code 0 as at the corners, drain2's time constant at 0.255 ns
   (ss, 125 C, 1.08 V) and 0.254 ns (ss, -40 C, 1.32 V) against 0.25 ns, and
   two power-up runs (case 2 at ss, 125 C, 1.08 V and at ss, -40 C, 1.08 V
   with bcs passives) that ngspice stopped on a timestep too small at the
   clock fixture's inverter. That run took the power-up deck with a 0.5 ns
   largest step. The run before it, on commit 91256e5, with the 1 ns step
   that the deck keeps, stopped power-up case 0 at ss, 125 C, 1.08 V alone
   (and the cosim at two ss crossings with xtrtol 7), and its table was not
   written because the checkout changed while it ran. ``make
   crossings-model`` on commit ce70dff gives the same model figures as the
   run above (trip window at most 14.66 mV, doc/crossings_model.rst). The
   power-up deck now goes through at every crossing (Power-up at the
   crossings, below).

Hot, low supply, top code
   The model at the crossings (doc/crossings_model.rst) found the trip window
   at 57.7 mV at ff, 125 C, 1.08 V and 37.2 mV at ss, 125 C, 1.08 V, both at
   code 31, against 10 to 15 mV at the other crossings. At 0.96 V the offset
   sum is 19.0 and 12.3 mV there, and PA2, the followers and the latch inputs
   give most of it. Operating points of the schematic comparator in
   evaluation with both inputs at 0.96 V (hand runs) show why: hot, the pair's
   threshold falls to 0.26 V (ff) and 0.35 V (ss), its source rises with the
   input, and the 0.45 V across each 15 kOhm load leaves the drains at 0.63
   and 0.57 V, so the pair sits in triode (vds 53 and 66 mV) and PA1's
   differential gain falls to 0.57 and 0.89. With 12 kOhm loads (rppd 22.4u)
   the gain is 1.84 and 2.83, with 10 kOhm (18.7u) 2.55 and 3.15, and the pair
   is back in saturation only at ss. Lower loads lower PA1's gain at every
   other corner too, which raises the offset of the later stages referred to
   the input, and the offset rows at 0.96 V already reach 4.1 mV against
   5 mV. The case is listed in signoff/pending and not mended.

   At the locked hot_low corner the trip bench finds no trip point at code 31
   in its 40 mV coarse ramp, with the 5 pF ladder and with the 1 pF ladder
   alike (signoff sim trip, hot_low, code 31, extracted core), so ngspice
   stops on an empty ``alterparam`` and the row reads "not measured". Codes 0
   and 15 trip 1.0 to 2.75 mV above the threshold there. With the PA1 bleeds
   (U1, under Comparator) code 31 trips 0.5 to 1.0 mV above the threshold at
   hot_low (signoff sim trip, hot_low, code 31, extracted core).

make sim on a fresh clone
   The sim and bench targets run signoff/pepper_trip.toml, which names the
   GDS of the comparator and phase_gen, but did not build it, so on a fresh
   clone they stopped at once. Both now depend on the layout target, as do
   crossings, curves, source-impedance and offset-corners. On a fresh clone
   make bench BENCH=mux CORNER=typ stopped before the change (layout of
   comparator: there is no file build/layout/comparator.gds) and built the
   layout and ran after it (0.895 kOhm at 0.65 V). make sim itself was only
   checked with make -n, which builds the layout first.

Crossings on the schematic
   crossings/make_config.py copied the library of the sign-off configuration
   but not its [[cell]] entries, which carry the layout keys of the
   comparator and phase_gen, so make crossings simulated both from their
   schematics and never showed the drawn core. The script now copies every [[cell]] entry, and make crossings
   builds the layout first. The kickback bench at ff_125c_1v08 on the
   regenerated configuration ran with "phase_gen, extracted by Magic" and
   "comparator, extracted by Magic" in its cells and only the kit cells,
   mux4, ladder and sr_latch listed as schematics: 0.78, 0.77 and 1.02 mV at
   codes 0, 15 and 31 (signoff sim kickback on
   crossings/pepper_trip_crossings.toml, extracted core). make crossings
   itself has not been rerun, so doc/crossings.rst is still the schematic
   run.

Deck run times
--------------

CI run time at four corners
   The clean-clone CI run (``.ci/run`` with an empty HOME, eight cores) on
   commit 0026eb6, the first with the fourth corner hot_low, took 24.6
   minutes of wall time and 169.0 CPU-minutes (167.9 user and 1.2 system, as
   ``time`` printed them), against the 30 minutes and 180 CPU-minutes allowed.
   The specification check of signoff/pepper_trip.toml took about 20 minutes
   and its three planted faults 331 s. The estimate from single runs below
   (167 CPU-minutes) was close. On a two-core machine the same work would
   take about 85 minutes, inside CI's 120.

Wall time of each run in the clean-clone CI run (``.ci/run`` with an empty
HOME) on commit 135a6fc, with the comparator and phase_gen extracted and up
to eight runs sharing the eight cores of this machine, read from the times
at which signoff wrote each deck and its log. The whole CI run took 30.1
minutes: 38 s for set-up, pytest, the layout, our rule script and
``signoff run`` on signoff/core.toml with its fault, then on
signoff/pepper_trip.toml the specification check (1499 s) and the three
planted faults (270 s, nearly all of it the tap fault, which reruns the
model at three corners). A second clean-clone CI run, on commit 88f4f06, in
which only docs and the names of the flow test cases had changed, took 28.8
minutes: specification check 1443 s, planted faults 251 s, cosim runs 737 to
821 s, with the same figures. The two runs bracket the 30 minutes aimed at,
so CI has under a minute and a half to spare.

signoff starts the runs in the order of the rows, so the three cosim runs,
the first of the project's own rows, start 10.5 minutes into the check, once
the runs of the locked rows have taken their turns, and end 14.1 minutes
later; they set the length of the check.

=========== ================================ ==================
Bench       Runs                             Seconds a run
=========== ================================ ==================
cosim       3 corners                        762 to 844
model       3 corners, 3 ngspice at a time   209 to 270
trip        3 codes x 3 corners              160 to 259
monitor     4 channels x 3 corners           82 to 154
flow        1 (slow and fast timed)          100
latency     2 codes x 2 supplies x 3 corners 76 to 88
powerup     3 corners                        64 to 71
supply      1                                62
droop       2 channels x 3 corners           50 to 59
channel     3 corners                        52 to 55
droop_edges 2 channels x 3 corners           28 to 32
kickback    3 codes x 3 corners              17 to 22
offset      90 mismatch samples at typical   10 to 19
acr         2 common modes x 3 corners       8 to 10
mux         1                                1
offchannel  1                                under 1
logic       1 (Icarus, both tests)           under 1
=========== ================================ ==================

The settling deck took 6.5 to 7 minutes a run with the 5 pF hold cap and
about 2.4 minutes with 1 pF. It runs in ``make settle`` instead (design note
above). The core configuration's own latency bench runs in about 6 s a corner.

CPU time for four corners
   The CI run on commit 052d41c took 170 CPU-minutes (user and system time
   of ``.ci/run``) at three corners, and the fourth corner, hot_low, adds
   about a third. To see where the time goes, each bench was run alone with
   ``signoff sim`` at slow under ``/usr/bin/time``, one ngspice at a time
   and none other of ours on the machine, first on commit 4bb5cc1 and again
   on the changed design. Benches that CI runs at one corner only were
   timed there. CPU seconds are for all the runs of a bench at one corner.
   The cosim's earlier figure is its hand run at slow with three runs on the
   machine (cosim run time, above). Each figure is one run, and times on a
   shared machine move from run to run: the latency deck with its measured
   cycles printed every 100 ps took 250 s against 212 s at 50 ps, so those
   stay at 50 ps.

   =========== ======================================== ============ ============
   Bench       Runs in CI                               CPU s before CPU s after
   =========== ======================================== ============ ============
   model       1 a corner, and 1 more for the tap fault 242, typ 358 207, typ 321
   trip        3 codes                                  374          284
   latency     2 codes x 2 supplies                     278          212
   monitor     4 channels                               251          251
   cosim       1                                        666          204
   droop       2 channels                               98           98
   droop_edges 2 channels                               63           63
   powerup     1                                        61           61
   kickback    3 codes                                  51           51
   channel     1                                        44           44
   acr         2 common modes                           16           16
   offset      50 + 40 samples at typ, 20 at hot_low    9.5 a sample 9.5 a sample
   supply      1, at typ                                29           29
   flow        1, two cores                             130          130
   pytest      1                                        26           26
   =========== ======================================== ============ ============

   Summed over what CI runs, the three-corner CI of commit 052d41c comes to
   141 CPU-minutes at these rates, against the 170 that ``time`` measured, so
   eight runs sharing the eight cores cost about 1.2 times as much CPU. The
   four-corner CI of this design comes to 139 CPU-minutes at the same rates,
   or about 167 with that factor: 72 minutes in the benches run at every
   corner, 32 in the model with its fault, 14 in the cosim, 17 in the offset
   samples and 4 in the rest. The same design at three corners would take
   about 129. The estimate is under the 180 CPU-minutes allowed but above
   160. On a two-core machine CI would take about 70 to 85 minutes, inside
   the 120. On eight cores the specification check should take about
   18 minutes and the faults about 4 (the tap fault reruns the model at four
   corners, three ngspice at a time), so the whole run about 24 minutes. The
   longest single run is now the model at a corner (about 3.5 minutes with
   three ngspice) or the cosim (3.4 minutes alone at slow), so the order of
   the rows no longer sets the wall time. These are estimates from single
   runs; the next clean-clone CI run measures them.

   The figures stay as they were: the cosim judges the same 99 captures with
   none wrong, the model prints the same figures, and the trip and latency
   decks move one value each by one 0.25 mV step (notes above). What is left
   to cut is mostly in decks and rows that must stay as they are: the
   monitor and power-up decks, the offset samples and the tap fault's four
   model runs take 54 of the 139 CPU-minutes.

Tap fault on a short bench
   The planted tap fault (one unit of the bottom segment ten times too long)
   was aimed at trip_window_mv, so signoff reran the whole model at the four
   corners for it, about 30 CPU-minutes of the clean-clone CI run. It now
   aims at tap_error_mv, a row of its own on benches/taps.sp: the ladder
   alone with a PA1-sized input device on ref, one operating point a code,
   printing the largest error of the 32 outputs against 0.650 V + 10 mV x
   code. Its limit of 2 mV is the tap share of the systematic trip error
   budget in the architecture. The built ladder gives -0.017, -0.004, +0.809
   and +0.508 mV at typ, slow, fast and hot_low (signoff sim taps at each
   corner, on commit 6b347d9), the worst being the tree's leakage at 125 C.
   With the fault the row reads 27.0 to 27.8 mV at the four corners
   (``signoff run signoff/pepper_trip.toml --only faults`` on commit
   6b347d9, which also showed the mux shunt fault at -265.8 mV). The patch
   itself is unchanged, and the model's window still moves with it. A run of
   the tap deck takes 3.7 CPU seconds at slow, so the fault costs about 15
   seconds in place of about 30 minutes, and the row itself adds as much to
   the specification check.

Deck times after the tap bench
   Each deck changed here was run alone at slow with ``signoff sim`` under
   ``/usr/bin/time``, one run at a time, before (commit a89fb3e) and after.
   The machine was shared with other work, so a few seconds either way are
   noise.

   =========== =============================== ============ ============
   Deck        Run                             CPU s before CPU s after
   =========== =============================== ============ ============
   taps        slow, all 32 codes              none         3.7
   powerup     slow, case 1                    103.3        95.5
   trip        slow, code 15                   100.7        98.1
   =========== =============================== ============ ============

   The power-up deck's third case adds one run a corner, about 80 to 95 CPU
   seconds each (the twelve runs of cases 0 to 2 at the four corners took
   1100 CPU seconds together, signoff sim powerup on the uncommitted tree of
   branch ci after commit 6b347d9). The trip deck only gained a probe source
   and the trip_fall_error_mv line, and CI runs it with all three ramps; it
   printed the same figures before and after (trip error 0 and 0.25 mV,
   ref 0.79997 V at the falling trip point).

   Against the clean-clone CI run of 204 CPU-minutes, the tap fault saves
   about 30 and the third power-up case and the tap row add about 6, so the
   same machine would give about 180 CPU-minutes, and the earlier run of
   169 about 145. The aim of 150 on a run like the slower one is not reached
   by these changes alone, and the deep droops and drain deck that are being
   added cost more. This estimate is from single runs; the next clean-clone
   CI run measures it.

CI time after the deep droops (V4)
   The clean-clone CI run of the landed commit took 29.2 minutes and 204
   CPU-minutes, and the 3 pF hold cap, the deep droops, the drain deck and
   the third power-up case added more. A ``signoff run`` on
   signoff/pepper_trip.toml on merge commit 47b45b7 (eight cores, nothing
   else running) took 22.3 minutes and 177 CPU-minutes without the model,
   whose four runs stopped at once for want of scipy in that shell. The
   table gives the seconds each bench's runs took together, read from the
   times at which signoff wrote each deck and its log, with up to eight
   runs sharing the machine. The second column is the same on commit
   d629179 after the changes below (19.2 minutes for the whole check with
   the model, 151.9 CPU-minutes).

   =========== ======== ============ ============
   Bench       Runs     47b45b7, s   d629179, s
   =========== ======== ============ ============
   powerup     12       1997         1520
   cosim       4        1818         945
   offset      122      1549         1342
   monitor     16       1449         778
   trip        12       1236         1457
   latency     16       1092         1039
   model       4        failed       678 (three ngspice a run)
   droop       8        622          625
   droop_edges 8        229          134
   kickback    12       209          213
   channel     4        192          101
   flow        1        not read     99
   acr         8        82           72
   supply      1        29           51
   drains      4        23           21
   taps        4        9            7
   =========== ======== ============ ============

   What changed, each checked against the figures it could move:

   - The monitor, edge and channel decks run at reltol 1e-3, as the cosim
     and power-up decks do, since each judges decisions with the rail 10 mV
     or more from the threshold. All 28 runs gave the same decisions as at
     1e-4 (signoff sim with the decks of commit 8b2944b at every corner,
     against the run on 47b45b7) in about half the time.
   - The cosim runs at xtrtol 4 in place of 2. At 4 and at 7 it judged the
     same 99 captures with none wrong at the four corners (signoff sim
     cosim on commit 40f7f51 with xtrtol set to each), in 1064 and 946 CPU
     seconds against about 1380 expected at 2. At 7 the runs at ss, 125 C,
     1.08 V and ss, -40 C, 1.32 V stopped on a timestep too small near
     1.9 us (make crossings on commit 91256e5), and at 4 and 2 both ran
     through with the same 99 captures (signoff sim on
     crossings/pepper_trip_crossings.toml at those crossings, commit
     ce70dff with xtrtol set to each), so 4 is kept.
   - In the same crossings run the power-up deck stopped on a timestep too
     small at ss, 125 C, 1.08 V, case 0, 663 ns into the run, at the clock
     fixture's first inverter (clk_mid). With a 0.5 ns largest step in place
     of 1 ns that run went through, with 32 captures judged and none wrong,
     in 160 s against 230 s with reltol 5e-4 (signoff sim on the crossings
     configuration, same commit). But with 0.5 ns make crossings on commit
     52f863f stopped case 2 at ss, 125 C, 1.08 V and at ss, -40 C, 1.08 V
     with bcs passives, and the clean-clone CI run on commit 2252b3e stopped
     case 1 at fast, so the deck is back at 1 ns, with which all twelve
     corner runs go through (signoff run on commit d629179). The failure
     moves with the step, so the step is not its cause; it is not mended,
     and the crossing run that stops stays listed in signoff/pending.
   - The offset deck's largest step is 500 ps in place of the 50 ps print
     step, and its triangle spans 1.5 mV either side of the search's
     estimate in place of 2.5 mV (the largest distance between the two in
     the 122 runs on d629179 was 0.5 mV). The 50 typ samples and the 20
     samples of each own row gave the same sigmas before and after (3.386,
     3.443, 3.452 and 3.904 mV, signoff sim offset at typ and hot_low).
   - The trip deck's rising ramp covers 1 mV either side of the falling
     trip point in place of 2 mV (they lay at most 0.375 mV apart on
     d629179), and its 36 figures are unchanged (signoff sim trip, all
     corners).
   - The latency deck's coarse ramp spans 10 mV either side of the
     threshold, the systematic trip error that the specification allows, in
     place of 20 mV, in 16 cycles in place of 26. Its 16 figures are
     unchanged (signoff sim latency, all corners, against d629179).
   - The model's device and sample offset runs take a 50 ps largest step in
     place of 10 ps. At hot_low the offset sums moved by 0.3 to 1.3% (4.119,
     4.091 and 4.114 mV to 4.133, 4.124 and 4.169 mV at 0.65, 0.80 and
     0.96 V) and the run took 206 in place of 270 CPU seconds (signoff sim
     model, hot_low).
   - The 20 uA ladder with the 3.5 pF cap shortens the masks to 240 and 160
     cycles, so the cosim runs 2.54 us in place of 3.34 us and the power-up
     deck 272 cycles in place of 352 (Ladder at 20 uA).

   Tried and not kept: KLU in place of ngspice's own sparse solver ran the
   monitor, latency and droop decks no faster; a 1 ns largest step in the
   trip deck changed nothing, since its time points are set by the clocked
   circuit; ngspice's abstol at 1e-10 cut the Newton iterations by 2%; and a
   100 ps largest step in the kickback deck moved its worst figure from
   0.628 to 0.625 mV (hot_low, code 31) for about a minute of CPU.
   A run of the whole monitor spends about nine tenths of its time evaluating
   device models, and the ladder's tree and the mux hold two thirds of the
   MOS devices (the 100 rppd units cost about a tenth), so only fewer time
   points or fewer simulated cycles shorten it.

   The clean-clone CI run (``.ci/run`` with an empty HOME, eight cores,
   nothing else running) on commit a1d3af1 took 19.6 minutes of wall time
   and 152.2 CPU-minutes (9068.9 s user and 61.1 s system, as ``time``
   printed them), with SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on
   signoff/pepper_trip.toml. Its values equal those of the run on d629179.
   A run on commit 2252b3e, the same design with the power-up deck at a
   0.5 ns largest step, took 20.3 minutes and 157.2 CPU-minutes and failed:
   ngspice stopped power-up case 1 at fast on a timestep too small (notes
   above). Both runs are under the 25 minutes aimed at and the 30 and 180
   allowed, and over the 150 CPU-minutes aimed at by 2 to 7, which
   signoff/pending lists. What is left is mostly the power-up deck (about
   25 CPU-minutes), the trip and latency searches, the offset samples and the
   model, each of which runs the whole monitor at every corner.

Trip searches by bisection
   The trip, latency and model decks found the trip point with a coarse
   ramp at 2 mV a cycle (26, 16 and 26 cycles of the whole monitor) before
   the fine ramp at 0.25 mV a cycle. Each now halves a 64 mV bracket about
   the threshold in five runs of one clock cycle, with the rail held and
   each run starting from its own operating point, and ends on the same
   2 mV bracket with the same fine ramp. The 18 trip figures and the 16
   latency figures at slow and hot_low, and every model figure at slow, are
   the same as with the ramps (signoff sim on commit 3db3e4f against
   5a3367d), in 418 against 572, 414 against 466 and 190 against 204 CPU
   seconds.

   Tried and not kept: the trip deck at reltol 1e-3 took 45% less CPU time
   but moved the trip figures at hot_low by up to 0.5 mV (0.375 to 0.875 mV
   at code 31, signoff sim trip at slow and hot_low on 5a3367d with the
   option added), and the droop deck with a 200 ps largest step in place of
   50 ps took 12% less but moved ref's figure at hot_low, channel 3 from
   1.79 to 1.793 mV (signoff sim droop, hot_low, same commit).

Power-up at the crossings
   With the deck's 1 ns largest step ngspice stopped case 0 at ss, 125 C,
   1.08 V at 663.3 ns on a timestep too small at clk_mid, the node between
   the clock fixture's two kit inverters, 0.78 ns after a falling clock
   edge. It stopped at the same instant with 40 and 100 Newton iterations a
   time point in place of 10, so the iteration limit is not the cause. A
   1 fF wire load on clk_mid moved the stop to case 2 at 1118.3 ns, at the
   same phase of the clock. With ``.option rshunt=1e12``, a 1 TOhm shunt
   from every node to ground (1 pA a volt), all 30 power-up runs at the
   four corners and the six crossings went through with no wrong or
   unsettled capture (signoff sim powerup on signoff/pepper_trip.toml and
   crossings/pepper_trip_crossings.toml, commit 3db3e4f). At the corners
   the settling instants and the well currents are those of the run without
   the shunt (76.97 against 76.969 uA at typ, 38.841 against 38.838 uA at
   slow). The shunt's 1 pA a volt on ref moves it by under a microvolt over
   the run.

Ladder at 37 uA
   The masks set most of the length of the cosim and power-up decks, which
   together took about a third of the CPU time of the clean-clone CI run on
   commit ab5c3ff. At slow, code 0, the string at the tap (about 11 kOhm
   with 0.5 kOhm units) is still the largest part of ref's source
   resistance, so the unit is now half as long (2/1.81 um rppd, about
   0.27 kOhm at typical) and the string draws 37 uA from vref (ngspice
   operating point of the ladder at typical). The tree and the replica are
   unchanged. The shorter unit has 1.4 times the resistance mismatch of the
   longer one, which the model carries in its tap term.

   At slow, code 0, ref now settles from empty in 737.5 ns against 942.5 ns
   and after the full-scale step in 462.3 ns against 632.3 ns, and at ss,
   -40 C, 1.32 V in 607.5 against 797.5 ns and 462.3 against 637.3 ns
   (signoff sim offline/settle.toml settle, code 0, on the ladder of commit
   bb53806, against doc/settle.rst on commit ce70dff). ``make settle`` on
   commit bb53806 gives the table in doc/settle.rst, so the masks are
   RESET_MASK 180 cycles (885 ns with 20%) and CODE_MASK 112 cycles (555 ns
   with 20%), and the cosim runs 2.0 us and the power-up deck 212 cycles.
   The tree's junction leakage flows into a string of about half the
   resistance, so the tap error at fast went from 0.73 to 0.42 mV (signoff
   sim taps on commit bb53806: -0.009, -0.002, 0.424 and 0.267 mV at typ,
   slow, fast and hot_low). With vref up before vdd the tap junctions now
   feed 62.5 uA at slow and 232.4 uA at hot_low into the tree's n-wells
   against 38.8 and 138.0 uA, because the string behind them has half the
   resistance (signoff sim powerup, same commit). The power-up deck at slow
   and hot_low has no wrong or unsettled capture, the cosim at slow and
   hot_low judged 99 captures with none wrong, and the logic bench reports
   no failure with the new masks (same commit).

CI record on commit 318878c
   The clean-clone CI run (``.ci/run`` with an empty HOME, eight cores) on
   commit 318878c took 21.7 minutes of wall time and 147.7 CPU-minutes
   (8798.2 s user and 66.4 s system, as ``time`` printed them), with SIGNOFF
   PASS on signoff/core.toml and SIGNOFF OPEN on signoff/pepper_trip.toml,
   open only on the two droop rows that signoff/pending lists. For about
   its first two minutes, and for some 20 seconds later, other jobs ran two
   to four ngspice processes beside it, which lengthens the wall time and
   leaves the CPU time of the run itself as it is. The run on commit ab5c3ff, with the bisection searches and the
   20 uA ladder, took 19.7 minutes and 153.6 CPU-minutes on the same machine,
   and the run on commit a1d3af1 19.6 minutes and 152.2 CPU-minutes on
   another, so the 37 uA ladder's shorter masks took about 6 CPU-minutes off
   here. Both limits of the latest run are inside the 25 minutes and
   150 CPU-minutes aimed at, by a small margin on the CPU time.

CI record on commit 68f28a5
   The clean-clone CI run (``.ci/run`` with an empty HOME, eight cores, no
   other job beside it) on commit 68f28a5 took 17.9 minutes of wall time and
   137.9 CPU-minutes (8216.6 s user and 59.3 s system, as ``time`` printed
   them), with SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on
   signoff/pepper_trip.toml, open only on the two droop rows that
   signoff/pending lists. The design is that of commit 318878c, and every
   figure is the same but the kickback, which moved by under 0.3 uV with the
   1 TOhm node shunt of the kickback deck, and mux_ron_kohm, now read at half
   the supply. The lock check printed N/A, because the clone had no shared
   lock beside it, and ``signoff lock`` in the working checkout passed.
