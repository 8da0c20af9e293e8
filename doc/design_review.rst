Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
process numbers and model files (NMOS mismatch coefficient 3.9 mV um, Miller
capacitance 0.36 fF/um, threshold about 0.50 V for short and 0.20 V for long
devices); nothing was simulated in the review itself. A second reading of the
plan added cases S1 to S4. The table keeps each failing case, the fix taken
into the design and the bench or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - A dynamic PA1 with a 4 um2 pair falls into deep triode in every
       evaluation and moves 10 to 30 fC of gate charge an edge, which kicks a
       1 kOhm sense node by 30 to 130 mV.
     - PA1 is continuously biased from ibias, its loads never switch, and its
       pair keeps one operating point in both phases.
     - kickback bench at codes 0, 15 and 31 at every corner, which also prints
       the PA1 common-source and drain swings between phases.
   * - R2
     - serious
     - The same charge on the hold cap shifts ref at the decision by 3 to
       10 mV, and unequal source impedances on the two inputs turn the
       common-mode kick into 5 to 7 mV of early trip.
     - R1 removes the charge. A replica of the sense path (1 kOhm rppd and an
       always-on mux channel) sits between the hold cap and inn.
     - trip bench at codes 0, 15 and 31 at every corner, printing ref at the
       decision instant (ref_error_mv); monitor bench with a clock stop and
       restart; make source-impedance, trip bench at code 15 with the source
       at 0.5 and 2 kOhm (doc/source_impedance.rst).
   * - R3
     - serious
     - A PMOS diode for the ACR mirror in series with the PA2 input stacks two
       gate-source drops, so at slow and cold PA2 either tops out below the
       latch threshold or never conducts.
     - ACR current comes from PMOS copies that share gate and source with the
       PA2 inputs, and PA2 uses longer PMOS.
     - operating point at slow with the PA1 outputs forced low (figures in the
       design notes, taken before the PA1 bleeds and not repeated since);
       with the bleeds, make stack gives the PA2 current at slow and 0.65 V
       with its outputs held at 0.3 V (13.2 uA); latency bench at slow.
   * - R4
     - serious
     - At slow and cold a short NMOS switch never conducts between 0.65 and
       0.96 V, so the mux reaches 3 kOhm or more; a 14 um PMOS makes the off
       channels leak 1.3 mV of error at fast and hot.
     - Mux and tree are sized from one table of on-resistance at slow against
       leakage at fast and hot, with T-switch channels.
     - mux bench sweep from 0.5 to 1.1 V at every corner; offchannel bench
       with the off rails at vss and at vdd at the fast corner.
   * - R5
     - serious
     - A 128-cycle mask after a channel change blinds the monitor for 640 ns,
       and moving sel on the edge that drops en can turn two channels on.
     - A channel change takes en low, moves sel on the next edge and raises en
       on the third; the long mask is for code changes only.
     - channel bench on transistors with en and sel driven in the logic's
       sequence from bench sources, every corner; logic bench (row
       logic_failures), whose scoreboard checks every cycle that sel moves
       only while en is low, with a droop 3 cycles after a channel change
       caught on the 6th edge; cosim bench (row cosim_wrong_captures), the
       transistor monitor under the logic in d_cosim through a channel change
       from a rail 20 mV below 0.96 V to one 20 mV above, every corner.
   * - R6
     - serious
     - Whole-monitor decks of about 600 cycles take about 10 minutes each per
       corner and push CI far past its 30-minute aim.
     - Each deck runs one code or one channel from its own operating point,
       with coarse then fine ramps.
     - deck times at one corner are recorded in the design notes.
   * - R7
     - minor
     - With 1 um tree switches the reference path at slow code 0 is about
       180 kOhm and 14 mV of a code step is left when the mask lifts.
     - Tree switches at or under 11 kOhm each at slow code 0.
     - ladder step from code 31 to 0 at slow (make settle, 387 ns);
       CODE_MASK of 96 cycles in the logic, checked by the logic bench (the
       monitor model is unknown for 1.2 times the measured settling) and by
       the cosim bench through a full-scale code step.
   * - R8
     - minor
     - The window used 7 mV of systematic error while the systematic budget
       summed to 7.5 mV.
     - The window takes its systematic term from the systematic row.
     - model bench (rows trip_window_mv and model_match_mv, every corner),
       which prints the window's terms: systematic error, offset, tap and
       noise sigmas and the undecided band. Its systematic error is the
       model's own, checked against the transistor trip point at midscale.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - At slow, threshold 0.80 V, the rail falls fast from 1.0 to 0.785 V,
       crossing 0.5 ns before an evaluation. The sense node and the overloaded
       PA1 need 2 to 4 ns, so that evaluation reports a healthy rail.
     - PA1 runs 60 uA into 15 kOhm loads so it leaves overload in well under a
       nanosecond; the mux output capacitance is kept near 155 fF. The case
       held for the plan and still holds at the low codes.
     - own row fast_droop_faults (droop bench, channels 0 and 3, every corner).
       Still open and listed in signoff/pending: the first decision is missed
       at code 0 and after a fall from 1.1 V.
   * - S2
     - serious
     - At the top code PA1 may sit near triode, its gain falls and the offset
       of the later stages grows when referred to the input; an offset taken at
       0.8 V alone hides it from the trip window.
     - PA1's pair is short (0.35 um) so the common source stays low and the pair
       stays saturated at 0.96 V at slow. The offset bench takes its common
       mode as a parameter.
     - own row offset_sigma_ends_mv (20 samples at 0.65 and 0.96 V, typical);
       the model takes its offset sum at 0.65, 0.80 and 0.96 V at every
       corner and follows it along the thresholds.
   * - S3
     - serious
     - A fast fall from 1.1 V turns on the inn device of PA1, which draws about
       5 fC from ref. On a 1 pF hold cap the threshold drops about 5 mV and
       recovers over 90 ns.
     - The hold cap was made 5 pF, so 5 fC moved ref by about 1 mV. Once PA1
       was biased all the time it drew far less, and the hold cap is now
       1 pF: after the fast fall ref sits 0.77 mV below the tap at slow,
       code 0, and the code-change mask is 96 cycles.
     - trip bench, third ramp straight after a fast fall from 1.1 V, printing
       trip_error_mv and ref_error_mv at codes 0, 15 and 31, every corner;
       CODE_MASK in the logic (logic and cosim benches).
   * - S4
     - serious
     - After a channel change the first decision can come before the sense
       node and PA1 settle, and "masks only those cycles" can be read as masking
       captures on the three edges or decisions in the three cycles.
     - The masked captures are those on the second, third and fourth edges,
       plus any further cycles that sense and PA1 settling need at slow.
     - channel bench (reported rows channel_change_wrong_captures, every
       corner): no wrong capture after the third edge at typ, slow and fast,
       one on the fourth edge at ss, 125 C, 1.08 V. The logic masks the second
       to fifth edges (CHANNEL_SETTLE of 2 after en rises), checked by the
       logic bench and the cosim bench.

Review of the built circuit
---------------------------

The transistor-level monitor was read as a review reads it (netlists, benches
and the waveforms of the droop, kickback and step runs), together with the
revised plan for the drawn core, the model and the logic. Nothing was
simulated in the review itself; the figures quoted in the fixes come from runs
made afterwards, named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - Nothing masks captures after reset. With en low the sense node floats
       on four off channels and falls below 0.65 V in about 0.2 us, and at
       power-up the 5 pF hold cap starts empty.
     - Leaving reset is a channel change followed by a reference mask, both
       set from the worst settling measured on transistors plus at least 20%.
     - ladder settling runs at codes 0 and 31, every corner (make settle,
       table in doc/settle.rst), the power-up bench (own row
       powerup_faults), the logic bench cases for reset exit with and without
       a channel request (first counted capture on edge 641) and the Icarus
       reset test (row logic_reset_unknowns).
   * - T2
     - serious
     - The row fast_droop_faults asks a 365 mV fall to settle within 15 mV
       about 0.55 ns after the step, and no switch sizing gives the factor of
       2 in time constant that this needs.
     - The bound is worked out in the design notes with the third attempt,
       and the row stays printed as unmet. Second own rows judge the same
       falls 1.5 ns after the crossing and add falls with 3 and 10 ns edges.
     - droop bench (fast_droop_faults, fast_droop_late_faults) and
       droop_edges bench (droop_edge_faults), channels 0 and 3, every corner.
       The 3 ns fall at code 0 is missed at slow and is listed.
   * - T3
     - serious
     - An offset sigma from a few fixed seeds spans 0.42 to 1.54 times the true
       sigma with 5 samples, so the trip window can read anywhere from 12 to
       24 mV for one design.
     - The model computes the sigma as a deterministic sum of offset
       sensitivities times the kit's mismatch coefficients and checks it
       against the 50-sample typical set.
     - model bench: offset_sum_sigma at 0.65, 0.80 and 0.96 V at every corner,
       and at the typical process the sigma of 50 of the kit's own mismatch
       draws beside it (the bench fails when they differ by more than 30%).
       The 20-sample runs at slow and fast are a make target (offset-corners)
       with a recorded table.
   * - T4
     - serious
     - Once the comparator and phase_gen are simulated from their layout, a
       patch to their schematic changes nothing, and only nets labelled in
       the top cell can be probed.
     - Circuit faults are planted in blocks that stay schematic, and every
       net that a bench probes inside the core is labelled in the top cell.
     - the planted faults (mux shunt polarity on offchannel_error_mv, PA1
       inputs crossed in the layout script on lvs); kickback bench on the
       extracted core, reading the PA1 tail and drains.
   * - T5
     - moderate
     - The recorded decks, the model's repeated searches, its fault and the
       source-impedance runs push CI to about 30 minutes on 8 cores.
     - Source-impedance and slow and fast mismatch runs are make targets
       whose results are recorded.
     - make source-impedance and make offset-corners with their tables; the
       model makes one trip search in one direction; deck and CI times in the
       design notes.
   * - T6
     - serious
     - A bench can stop on a convergence failure at a crossing that the
       ranges allow but CI does not run.
     - The crossings run every bench, and a convergence failure counts as a
       miss.
     - make crossings, its generated table in doc/crossings.rst, run once
       on the schematic.
   * - T7
     - serious
     - Latency is shown at 1.2 V only, while the logic captures trip on the
       next rising edge, so 2.2 ns must hold at each corner's own supply.
     - An own row takes the latency at the corner supply against 2.2 ns.
     - own row latency_corner_supply_ns (latency bench, codes 0 and 31, every
       corner).
   * - T8
     - serious
     - The ACR slows the decision: with its switches idle the comparator is
       26 to 39 ps faster, because copied current fed into latch nodes that
       are preset high opposes their fall.
     - Each copy is switched onto the latch input gate of its own side, so it
       speeds the pull-down of the node that must fall.
     - acr bench (working against switches held open by a kit tie cell), own
       row reuse_gain_ps at 0.65 and 0.96 V, every corner. It is met at typ
       and fast and stays unmet at slow by a fraction of a picosecond, with
       three attempts in the design notes.

Review of the model and the logic
---------------------------------

The model, the control logic, its benches and the flow script were read by
one reviewer who had no part in them, with the specification, the plan and
the earlier findings. Nothing was simulated in the review; the reviewer worked
from the code, the committed tables and the outputs of earlier runs. The trip
path of the logic was found before the review, by the first timed flow run
(design notes, trip path of the logic).

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - moderate
     - The model counted the mux's steady drop twice, once as the channel
       term and once inside the kick term, so at fast its midscale trip point
       sat 0.31 mV above the transistors' (model_match_mv 0.32 mV).
     - The kick term takes the sense node against its own value just before
       each evaluation, and ref against the tap.
     - model bench at every corner (model_match_mv); tests of the kick term in
       tests/test_model.py.
   * - M2
     - moderate
     - code, sel and en were timed against the rising edge, so an output 1.5 ns
       late would pass while the monitor's next decision had already started.
     - They are timed to arrive 0.5 ns before the falling edge, with 20 fF on
       en and sel.
     - flow bench (flow_setup_slack_ns).
   * - M3
     - moderate
     - The monitor model of the logic bench turned unknown for the bare
       measured settling, so a mask shorter than settling plus 20% passed, and
       the planted short mask was caught only by the scoreboard's constant.
     - The model stays unknown for 1.2 times each measured settling (2847 ns
       after reset, 2127 ns after a code change, 8.7 ns after en rises), so a
       short mask puts an unknown on droop.
     - logic bench, and the planted fault logic_mask_short, which now puts an
       unknown on droop.
   * - M4
     - moderate
     - The cosim rails sat 40 to 60 mV from the threshold and its code step
       was 15 to 5, so about 50 cycles of code mask would have passed.
     - The cosim bench changes channel from 20 mV below 0.96 V to 20 mV
       above, and steps the code from 31 to 0 with the rail 15 mV above the
       new threshold while ref falls through it.
     - cosim bench, every corner (row cosim_wrong_captures).
   * - M5
     - minor
     - The channel mask rests on one channel change with 20 mV of overdrive.
     - none yet; the cosim bench adds a second change at the top code.
     - cosim bench; the change at both ends with 11 mV of overdrive has not
       been run.
   * - M6
     - minor
     - After a clear during a continuing droop the flag was set and the count
       stayed at zero.
     - A droop still present after a clear counts as a new onset.
     - logic bench case clear_with_capture.
   * - M7
     - minor
     - The kick term's window was taken from the clock pin, about 0.1 ns ahead
       of the comparator's own clock.
     - The window opens after the clock path's delay, measured in the offset
       run.
     - tests/test_model.py (window follows the clock delay); model bench.
   * - M8
     - minor
     - The open items and the design notes said that the second to fourth
       edges are masked after a channel change, while the logic masks the
       second to fifth.
     - Both now say second to fifth.
     - reading.
   * - M9
     - minor
     - The offset sum was compared with sampled offsets once, by hand.
     - The model bench draws 50 mismatch samples at the typical process and
       fails when the sum and their sigma differ by more than 30%.
     - model bench at typ (offset_sum_sigma_080_mv beside
       offset_sampled_sigma_080_mv).

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed monitor, with the comparator and phase_gen drawn and extracted, the
model, the logic and the flow, was read again with short runs of the
reviewer's own. Runs on the extracted core at crossings of the
specification's ranges found U1 on transistors. A fourth sign-off corner,
hot_low (ff, 1.08 V, 125 C, wcs passives), came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - serious
     - Hot at low supply the top codes fail. At ff, 125 C, 1.08 V with wcs
       passives the PA1 loads held the drains about 0.45 V under vdd while
       the common source rose with the input, so at 0.96 V the pair sat in
       triode, PA1 gained about 0.6, and the monitor tripped falsely 16 mV
       above the threshold at code 31.
     - PMOS bleeds mirrored from ibias carry most of each side's current, so
       the loads drop only 0.13 to 0.23 V at the same resistance and gain.
       The followers and their sinks were resized to keep PA2 conducting at
       slow. Every row now runs at hot_low too.
     - make stack (the pair's vds minus vdsat at 0.65 and 0.96 V at every
       corner and crossing, at least 68 mV); own row offset_sigma_hot_low_mv
       (20 samples at 0.96 V, hot_low); stretch row systematic_offset_mv at
       0.65, 0.80 and 0.96 V; every locked row at hot_low; make crossings on
       the extracted core.
   * - U2
     - serious
     - On the drawn phase_gen clkbnew falls 0.37, 0.57 and 0.26 ns after the
       comparator's clk edge (typ, slow, fast), so at slow the reuse acts
       after the latch has committed.
     - none yet: the delay is redesigned on the drawn cell in later work.
     - not covered yet. The acr bench and its row reuse_gain_ps stay; the
       row is met at every corner but gains only 0.71 ps at slow, 0.96 V
       (CI run on commit 318878c).
   * - U3
     - serious
     - The fast-droop bound summed 160 fF on the sense path, while the charge
       drawn through the 1 kOhm source over a settled step is 290 to 320 fF
       a volt, so the bound and the switch widths rest on an undercounted
       load.
     - none yet: the bound is rebuilt from measured charge in later work.
     - not covered yet. fast_droop_faults and droop_edge_faults stay listed.
   * - U4
     - moderate
     - The power-up bench could not fail: its rail sat 200 mV above the
       threshold and vref was up before vdd, so the hold cap was charged
       first.
     - The rail sits 15 mV above the threshold, vref rises with vdd (case 0),
       and a second case brings vref up 1 us before vdd and prints the
       current it feeds into the tree's n-wells.
     - powerup bench, both cases, every corner (own row powerup_faults,
       stretch row powerup_vref_well_current_ua).
   * - U5
     - moderate
     - The event count counted one droop twice when a code or channel change
       fell inside it, because droop is held low during the mask.
     - The count's edge detector follows counted captures only.
     - logic bench case change_inside_one_droop.
   * - U6
     - moderate
     - measure/latency.py took latencies only from cycles with an output
       change and accepted 8 of 11 decisions.
     - Every evaluation is judged against the stimulus; a missing, wrong or
       undecided decision fails the run, and the counts are printed.
     - tests/test_measure.py, one decision missing and one wrong; latency and
       core_latency benches.
   * - U7
     - minor
     - The documents overstated the design: the PA1 load comment, the input
       range of the datasheet, the crossings sentence of the README and the
       channel change at slow.
     - Each statement is now taken from a named run.
     - reading.
   * - U8
     - moderate
     - CI took 28.7 minutes and 170 CPU-minutes at three corners, and a
       fourth corner adds about a third.
     - The reference settles about 4.6 times faster (1 pF hold cap, wider
       switches on tree levels 2 to 5), so the masks are 128 and 96 cycles
       and the cosim simulates 1.66 us in place of 6.3 us. The trip, latency,
       model and power-up decks were shortened with the same figures.
     - CI wall and CPU time of the clean-clone run, in the design notes.

Review of the fourth corner's landing
-------------------------------------

The landed monitor with the PA1 bleeds, the 1 pF hold cap and the fourth
corner was read again (netlists, the extracted comparator, benches and the
monitor and droop waveforms), with a clean-clone CI run and runs of the
reviewer's own on the extracted core. Every figure in the last column below
is from ``signoff run signoff/pepper_trip.toml`` on commit d629179 (extracted
core) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - serious
     - The whole monitor missed the 1 ns fall from 1.1 to 0.94 V at code 31
       at every corner on the extracted core, and the schematic core caught
       it. The extracted PA1 drains had time constants of 0.35 to 0.52 ns
       against 0.21 to 0.24 ns on the schematic, because the pair's end
       dummies had every terminal on a drain and the bleeds were wired from a
       distant row.
     - The pair's dummies sit on their own diffusion tied to vss, the bleeds
       sit in their own n-well beside the pair, the tail is joined on Metal2
       and the risers are mirrored. The mux switch PMOS went from 0.2 to
       0.13 um, which takes about a fifth of the charge off the sense path,
       so the sense node crosses ref earlier. No clamp was kept: a diode
       clamp between the drains slowed them before it bounded anything.
     - Own row drain_tau_ns (benches/drains.sp, at most 0.25 ns): 0.182 to
       0.246 ns. function_typ and function: no fault on any channel at any
       corner. Partner nets within 0.18 fF (design notes, PA1 drain wiring).
   * - V2
     - serious
     - After a deep droop at code 31 the first evaluation read "below" with
       the rail back 11 mV above the threshold: the inn device gave about
       9 fC back to the 1 pF hold cap, and no bench had a droop deeper than
       30 mV under the threshold.
     - The hold cap is 3.5 pF of MIM on ref. The string units are a quarter
       of their first resistance (37 uA) and the tree PMOS twice as wide, so
       ref settles in 737.5 ns from empty and 462.3 ns after a full-scale
       step at slow, and the masks are 180 and 112 cycles.
     - Deep droops to 0.70 and 0.50 V in the monitor bench (3 ns returns)
       and in the droop bench (1 ns returns, judged at 0.5 and 1.5 ns).
       Own row droop_reference_error_mv (at most 2 mV): 0.79 to 1.79 mV.
   * - V3
     - serious
     - The open list called fast_droop_faults out of reach and blamed
       droop_edge_faults on the mux path while the schematic core caught
       falls that the extracted core missed.
     - A miss is put on the sense path only when the schematic core misses
       it too.
     - droop and droop_edges on the schematic core at every corner beside
       the extracted runs (design notes, schematic against extracted core).
       Both cores now miss the same falls, which signoff/pending lists.
   * - V4
     - moderate
     - A clean-clone CI run took 29.2 minutes and 204 CPU-minutes.
     - The tap fault aims at a short tap bench. The monitor, edge and
       channel decks run at reltol 1e-3, the cosim at xtrtol 4, the offset
       deck with a 500 ps largest step and a shorter triangle, the trip deck
       with a shorter rising ramp and the model with a 50 ps largest step.
       The trip, latency and model searches halve a bracket in one-cycle
       runs in place of a coarse ramp. The 37 uA ladder shortens the masks,
       the cosim and the power-up deck.
     - CI wall and CPU time of the clean-clone run, in the design notes:
       21.7 minutes and 147.7 CPU-minutes on commit 318878c.
   * - V5
     - moderate
     - The power-up bench's case 0 could not fail, generated tables were
       stale or from uncommitted trees, and vref's current into the tree's
       n-wells before vdd was not stated.
     - Case 2 has the rail 15 mV below the threshold, and a capture after
       the reset mask with ref more than 0.5 mV from its final value counts
       against its own row. Tables are rebuilt from committed trees and name
       them, and the energy table has hot_low. The pin table gives the
       power-up order and the current.
     - powerup bench, three cases, every corner (powerup_faults 0,
       powerup_unsettled_captures 0, powerup_vref_well_current_ua 38.8 to
       161.0 uA); tests/test_powerup_length.py; the tables' commit lines.
   * - V6
     - moderate
     - Twenty whole-monitor samples at hot_low spread by 5.4 to 5.5 mV
       against the model's 4.1 mV.
     - ``make spread`` runs 20 whole-monitor samples at codes 23 and 31 at
       hot_low beside the model. A second draw and a search of the paths
       around the comparator found no term above a millivolt, so none was
       added.
     - make spread (design notes, whole-monitor spread at hot_low). At code
       31 the model is 0.03 mV short of the 20-sample bound in the first
       draw, which signoff/pending lists.
   * - V7
     - minor
     - Kickback lacked its rail condition. mux_ron_kohm read 0.65 to 0.96 V,
       not mid-rail.
     - Condition named, far-rail runs added. ron_kohm read at half the supply.
     - kickback bench at rail 0.5 and 1.1 V (commit f721fc5), mux bench.
