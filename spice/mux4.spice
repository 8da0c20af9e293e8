* Pepper-trip sense mux, four T-switch channels
.subckt mux4 in0 in1 in2 in3 sel0 sel1 en out vdd vss

* select inverters
xsel0_n sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two NAND3 gates only
xsel0_p sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ about equal edges with the NMOS
xsel1_n sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as sel0
xsel1_p sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as sel0

* decoder, ctlbK = nand(en, sel1 term, sel0 term), ctlK = not ctlbK
* ctlbK drives 56 um of switch PMOS gates, so its pull-up is not minimum.
xdec0_pe ctlb0 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ ctlb0 rises 0.25 ns after en falls at slow
xdec0_p1 ctlb0 sel1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the enable leg
xdec0_p0 ctlb0 sel0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the enable leg
xdec0_ne ctlb0 en dec0_a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ three in series, so twice the inverter's width
xdec0_n1 dec0_a sel1b dec0_b vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the enable leg
xdec0_n0 dec0_b sel0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as the enable leg
xctl0_n ctl0 ctlb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives 10 um of switch NMOS gates
xctl0_p ctl0 ctlb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ about equal edges with the NMOS

xdec1_pe ctlb1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sizes as channel 0
xdec1_p1 ctlb1 sel1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec1_p0 ctlb1 sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec1_ne ctlb1 en dec1_a vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec1_n1 dec1_a sel1b dec1_b vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec1_n0 dec1_b sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xctl1_n ctl1 ctlb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xctl1_p ctl1 ctlb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

xdec2_pe ctlb2 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sizes as channel 0
xdec2_p1 ctlb2 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec2_p0 ctlb2 sel0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec2_ne ctlb2 en dec2_a vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec2_n1 dec2_a sel1 dec2_b vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec2_n0 dec2_b sel0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xctl2_n ctl2 ctlb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xctl2_p ctl2 ctlb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

xdec3_pe ctlb3 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sizes as channel 0
xdec3_p1 ctlb3 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec3_p0 ctlb3 sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdec3_ne ctlb3 en dec3_a vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec3_n1 dec3_a sel1 dec3_b vss sg13_lv_nmos w=2u l=0.13u ng=1
xdec3_n0 dec3_b sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xctl3_n ctl3 ctlb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xctl3_p ctl3 ctlb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* channel 0
* At ss, 1.08 V, -40 C the NMOS stops conducting above about 0.6 V, so the PMOS alone
* carries 0.65 to 0.96 V. Sizes come from the switch sizing table in the datasheet.
xtg1n0 in0 ctl0 mid0 vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 0.5 um conducts best at low signal, keeps 0.54 V near 6 kOhm; its leakage goes to the shunt
xtg1p0 in0 ctlb0 mid0 vdd sg13_lv_pmos w=28u l=0.13u ng=4 $ a third less charge than 0.2 um for 10% more resistance at 0.65 V; 28 um keeps the channel near 1.75 kOhm
xtg2n0 mid0 ctl0 out vss sg13_lv_nmos w=2u l=0.5u ng=1 $ narrow, since when off it leaks about 36 nA a um into out at ff, 125 C
xtg2p0 mid0 ctlb0 out vdd sg13_lv_pmos w=28u l=0.13u ng=4 $ as the first PMOS; off, its gate sits above the signal, so it hardly leaks
xshunt0 mid0 ctlb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length leaks least while the channel is on; holds mid0 within 2 mV when off

* channel 1, sizes as channel 0
xtg1n1 in1 ctl1 mid1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xtg1p1 in1 ctlb1 mid1 vdd sg13_lv_pmos w=28u l=0.13u ng=4
xtg2n1 mid1 ctl1 out vss sg13_lv_nmos w=2u l=0.5u ng=1
xtg2p1 mid1 ctlb1 out vdd sg13_lv_pmos w=28u l=0.13u ng=4
xshunt1 mid1 ctlb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* channel 2, sizes as channel 0
xtg1n2 in2 ctl2 mid2 vss sg13_lv_nmos w=8u l=0.5u ng=2
xtg1p2 in2 ctlb2 mid2 vdd sg13_lv_pmos w=28u l=0.13u ng=4
xtg2n2 mid2 ctl2 out vss sg13_lv_nmos w=2u l=0.5u ng=1
xtg2p2 mid2 ctlb2 out vdd sg13_lv_pmos w=28u l=0.13u ng=4
xshunt2 mid2 ctlb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* channel 3, sizes as channel 0
xtg1n3 in3 ctl3 mid3 vss sg13_lv_nmos w=8u l=0.5u ng=2
xtg1p3 in3 ctlb3 mid3 vdd sg13_lv_pmos w=28u l=0.13u ng=4
xtg2n3 mid3 ctl3 out vss sg13_lv_nmos w=2u l=0.5u ng=1
xtg2p3 mid3 ctlb3 out vdd sg13_lv_pmos w=28u l=0.13u ng=4
xshunt3 mid3 ctlb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends mux4
