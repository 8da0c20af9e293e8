* comparator: two preamplifiers, regenerative latch and adaptive current reuse

.subckt comparator inp inn clk clkb clkbnew ibias outp outn vdd vss

* bias mirror
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
xtail tail ibias vss vss sg13_lv_nmos w=12u l=1u ng=3
xsink1 level1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
xsink2 level2 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1

* first preamplifier, always on
xin1 drain1 inp tail vss sg13_lv_nmos w=5u l=1u ng=2
xin2 drain2 inn tail vss sg13_lv_nmos w=5u l=1u ng=2
xload1 vdd drain1 vss rppd w=0.5u l=50u
xload2 vdd drain2 vss rppd w=0.5u l=50u

* level shift into the second preamplifier
xshift1 vdd drain1 level1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xshift2 vdd drain2 level2 vss sg13_lv_nmos w=2u l=0.5u ng=1

* second preamplifier, clocked
xswitch2 common2 clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpa1 charge1 level1 common2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xpa2 charge2 level2 common2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
xclear1 charge1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear2 charge2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* current reuse copies
xcopy1 reuse1 level1 common2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xcopy2 reuse2 level2 common2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xreuse1 node2 clkbnew reuse1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreuse2 node1 clkbnew reuse2 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* regenerative latch
xlin1 foot1 charge1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlin2 foot2 charge2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xln1 node1 node2 foot1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xln2 node2 node1 foot2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xlp1 node1 node2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp2 node2 node1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xset1 node1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xset2 node2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
xon1 outp node1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xop1 outp node1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xon2 outn node2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xop2 outn node2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends comparator
