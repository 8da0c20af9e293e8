* phase_gen: comparator clock phases from the bench clock

.subckt phase_gen clk_in clk clkb clkbnew vdd vss

* clk path
xa1n inverted clk_in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; fanout of about 3 into the clk driver and the delay stage
xa1p inverted clk_in vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xa2n clk inverted vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2     ; 20 fF of comparator and wire in about 40 ps at typical
xa2p clk inverted vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

* clkb path
* The pass gate stands in for the first inverter of the clk path, so both outputs
* leave clk_in after two stages. It is always on.
xtgn clk_in vdd passed vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; trimmed with the pmos for clk to clkb skew under 10 ps
xtgp clk_in vss passed vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xb2n clkb passed vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2      ; wider than the clk driver to carry the gate input below
xb2p clkb passed vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

* acr delay
* An rppd and MIM stage sets most of the 0.25 ns, because the passives move
* about 10% over the corners while the gates move about 40%.
xd1n drive inverted vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; strong enough that the resistor sets the edge
xd1p drive inverted vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr drive ramp vss rppd w=0.5u l=11.5u                           ; about 6 kOhm, tuned for 0.25 ns at typical
xc ramp vss cap_cmim w=4u l=4u                                  ; 24 fF, RC about 0.15 ns
xd2n clkb_late ramp vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   ; switches near mid-supply on the slow ramp
xd2p clkb_late ramp vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* clkbnew gate
xgn1 clkbnew clkb stack vss sg13_lv_nmos w=3.0u l=0.13u ng=2   ; stacked pair, falls in about 50 ps into 10 fF
xgn2 stack clkb_late vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2
xgp1 clkbnew clkb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2     ; opens the acr switches within about 30 ps of clk rising
xgp2 clkbnew clkb_late vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; only holds clkbnew high during the delay

.ends phase_gen
