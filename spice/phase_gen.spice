* phase_gen: comparator clock phases from the bench clock

.subckt phase_gen clk_in clk clkb clkbnew vdd vss

* clk path
xa1n mid clk_in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xa1p mid clk_in vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xa2n clk mid vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xa2p clk mid vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

* clkb path
xtgn clk_in vdd pass vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtgp clk_in vss pass vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xb2n clkb pass vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2
xb2p clkb pass vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

* delay
xd1n drive mid vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xd1p drive mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr drive slow vss rppd w=0.5u l=11.5u
xc slow vss cap_cmim w=4u l=4u
xd2n lateb slow vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xd2p lateb slow vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* clkbnew gate
xgn1 clkbnew clkb stack vss sg13_lv_nmos w=3.0u l=0.13u ng=2
xgn2 stack lateb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2
xgp1 clkbnew clkb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xgp2 clkbnew lateb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends phase_gen
