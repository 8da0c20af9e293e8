* comparator: two preamplifiers, regenerative latch and adaptive current reuse

.subckt comparator inp inn clk clkb clkbnew ibias outp outn vdd vss

* bias mirror
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; mirror unit, 10 uA at 2.5 uA a square
xtail tail ibias vss vss sg13_lv_nmos w=36u l=1u ng=6 ; nine units, 90 uA into 10 kOhm loads for fast drains at the same gain
xsink1 level1 ibias vss vss sg13_lv_nmos w=12u l=1u ng=1 ; 38 to 49 uA for a fast level1, short for a quarter of the old drain junction
xsink2 level2 ibias vss vss sg13_lv_nmos w=12u l=1u ng=1 ; 38 to 49 uA for a fast level2, short for a quarter of the old drain junction

* bleed bias
xleg pbias ibias vss vss sg13_lv_nmos w=6.3u l=1u ng=2 ; 1.5 units and 5%, the bleeds keep the share of the tail they had at 60 uA
xpbias pbias pbias vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=2 ; wide for little drop, short for little drain capacitance

* first preamplifier, always on
* The bleeds carry 26 to 34 uA of each side's 45 to 56 uA, so the loads drop only 0.16 to 0.26 V at
* the same load resistance. Hot at 1.08 V the pair's source sits near 0.63 V at a 0.96 V input, so the
* drains must stay above 0.85 V for 50 mV of saturation margin. Hot with a 0.65 V input the bleeds sit
* up to 60 mV inside triode, which costs about a fifth of the gain there.
xin1 drain1 inp tail vss sg13_lv_nmos w=12u l=0.35u ng=4 ; 4.2 um2 for offset, short l lowers the common source
xin2 drain2 inn tail vss sg13_lv_nmos w=12u l=0.35u ng=4 ; 4.2 um2 for offset, short l lowers the common source
xbleed1 drain1 pbias vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=4 ; twice the diode, wider or longer ones slow drain1
xbleed2 drain2 pbias vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=4 ; twice the diode, wider or longer ones slow drain2
xload1 vdd drain1 vss rppd w=0.5u l=18.7u ; 10 kOhm, two thirds of the old load for 1.5 times the current
xload2 vdd drain2 vss rppd w=0.5u l=18.7u ; 10 kOhm, two thirds of the old load for 1.5 times the current

* level shift into the second preamplifier
* The followers drop the PA2 gates by 0.44 to 0.6 V, so PA2 conducts at slow and cold with the PA1 drains near 0.9 V.
xshift1 vdd drain1 level1 vss sg13_lv_nmos w=2.8u l=0.7u ng=1 ; wide for a fast level node, about the old drop at the new current
xshift2 vdd drain2 level2 vss sg13_lv_nmos w=2.8u l=0.7u ng=1 ; wide for a fast level node, about the old drop at the new current

* second preamplifier, clocked
xswitch2 common2 clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; feeds PA2 and the copies without starving either
xpa1 charge1 level1 common2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; above minimum length for a lower threshold and matching
xpa2 charge2 level2 common2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; above minimum length for a lower threshold and matching
xclear1 charge1 clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; slow clear edge, 2.5 ns is ample
xclear2 charge2 clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; slow clear edge, 2.5 ns is ample

* current reuse copies
* The latch is preset high and regenerates by pulling down, so copied current fed to its
* nodes would only slow the common fall. Each copy is switched onto the latch input gate of
* its own side instead, which strengthens the pull-down of the node that must fall first.
xcopy1 reuse1 level1 common2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; equal to xpa1, wider ones load level1 and slow the start
xcopy2 reuse2 level2 common2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 ; equal to xpa2, wider ones load level2 and slow the start
xreuse1 charge1 clkbnew reuse1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; narrow, so the clkbnew edge couples little into charge1
xreuse2 charge2 clkbnew reuse2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; narrow, so the clkbnew edge couples little into charge2

* regenerative latch
* Its nodes are set high in reset and the output inverters turn them into outp and outn, so both outputs stay low until the decision.
xlin1 foot1 charge1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twice the latch devices, less offset behind two stages
xlin2 foot2 charge2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twice the latch devices, less offset behind two stages
xln1 node1 node2 foot1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum length for regeneration speed
xln2 node2 node1 foot2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum length for regeneration speed
xlp1 node1 node2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum length for regeneration speed
xlp2 node2 node1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum length for regeneration speed
xset1 node1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, the nodes have 2.5 ns to recover
xset2 node2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, the nodes have 2.5 ns to recover

* output inverters
xon1 outp node1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one sr_latch input
xop1 outp node1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one sr_latch input
xon2 outn node2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one sr_latch input
xop2 outn node2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one sr_latch input

.ends comparator
