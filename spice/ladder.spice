* Pepper-trip threshold ladder
.subckt ladder vref code0 code1 code2 code3 code4 ref vdd vss

* code buffers
* Each pin sees one inverter, and the tree takes both polarities from inside the block.
xcode0_bn code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one inverter
xcode0_bp code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ about equal edges with the NMOS
xcode0_tn code0_t code0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 32 switch gates on each polarity at level 1
xcode0_tp code0_t code0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ about equal edges with the NMOS
xcode1_bn code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sizes as code0
xcode1_bp code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcode1_tn code1_t code1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcode1_tp code1_t code1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcode2_bn code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sizes as code0
xcode2_bp code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcode2_tn code2_t code2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcode2_tp code2_t code2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcode3_bn code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sizes as code0
xcode3_bp code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcode3_tn code3_t code3_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcode3_tp code3_t code3_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcode4_bn code4_b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sizes as code0
xcode4_bp code4_b code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcode4_tn code4_t code4_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcode4_tp code4_t code4_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* string, 65 units below tap 0
* Every segment is a run of this one unit, so the end and contact resistance ratio out.
xr1 vss low1 vss rppd w=1u l=3.62u b=0 $ about 1 kOhm at typical, so 100 units draw 10 uA from vref
xr2 low1 low2 vss rppd w=1u l=3.62u b=0
xr3 low2 low3 vss rppd w=1u l=3.62u b=0
xr4 low3 low4 vss rppd w=1u l=3.62u b=0
xr5 low4 low5 vss rppd w=1u l=3.62u b=0
xr6 low5 low6 vss rppd w=1u l=3.62u b=0
xr7 low6 low7 vss rppd w=1u l=3.62u b=0
xr8 low7 low8 vss rppd w=1u l=3.62u b=0
xr9 low8 low9 vss rppd w=1u l=3.62u b=0
xr10 low9 low10 vss rppd w=1u l=3.62u b=0
xr11 low10 low11 vss rppd w=1u l=3.62u b=0
xr12 low11 low12 vss rppd w=1u l=3.62u b=0
xr13 low12 low13 vss rppd w=1u l=3.62u b=0
xr14 low13 low14 vss rppd w=1u l=3.62u b=0
xr15 low14 low15 vss rppd w=1u l=3.62u b=0
xr16 low15 low16 vss rppd w=1u l=3.62u b=0
xr17 low16 low17 vss rppd w=1u l=3.62u b=0
xr18 low17 low18 vss rppd w=1u l=3.62u b=0
xr19 low18 low19 vss rppd w=1u l=3.62u b=0
xr20 low19 low20 vss rppd w=1u l=3.62u b=0
xr21 low20 low21 vss rppd w=1u l=3.62u b=0
xr22 low21 low22 vss rppd w=1u l=3.62u b=0
xr23 low22 low23 vss rppd w=1u l=3.62u b=0
xr24 low23 low24 vss rppd w=1u l=3.62u b=0
xr25 low24 low25 vss rppd w=1u l=3.62u b=0
xr26 low25 low26 vss rppd w=1u l=3.62u b=0
xr27 low26 low27 vss rppd w=1u l=3.62u b=0
xr28 low27 low28 vss rppd w=1u l=3.62u b=0
xr29 low28 low29 vss rppd w=1u l=3.62u b=0
xr30 low29 low30 vss rppd w=1u l=3.62u b=0
xr31 low30 low31 vss rppd w=1u l=3.62u b=0
xr32 low31 low32 vss rppd w=1u l=3.62u b=0
xr33 low32 low33 vss rppd w=1u l=3.62u b=0
xr34 low33 low34 vss rppd w=1u l=3.62u b=0
xr35 low34 low35 vss rppd w=1u l=3.62u b=0
xr36 low35 low36 vss rppd w=1u l=3.62u b=0
xr37 low36 low37 vss rppd w=1u l=3.62u b=0
xr38 low37 low38 vss rppd w=1u l=3.62u b=0
xr39 low38 low39 vss rppd w=1u l=3.62u b=0
xr40 low39 low40 vss rppd w=1u l=3.62u b=0
xr41 low40 low41 vss rppd w=1u l=3.62u b=0
xr42 low41 low42 vss rppd w=1u l=3.62u b=0
xr43 low42 low43 vss rppd w=1u l=3.62u b=0
xr44 low43 low44 vss rppd w=1u l=3.62u b=0
xr45 low44 low45 vss rppd w=1u l=3.62u b=0
xr46 low45 low46 vss rppd w=1u l=3.62u b=0
xr47 low46 low47 vss rppd w=1u l=3.62u b=0
xr48 low47 low48 vss rppd w=1u l=3.62u b=0
xr49 low48 low49 vss rppd w=1u l=3.62u b=0
xr50 low49 low50 vss rppd w=1u l=3.62u b=0
xr51 low50 low51 vss rppd w=1u l=3.62u b=0
xr52 low51 low52 vss rppd w=1u l=3.62u b=0
xr53 low52 low53 vss rppd w=1u l=3.62u b=0
xr54 low53 low54 vss rppd w=1u l=3.62u b=0
xr55 low54 low55 vss rppd w=1u l=3.62u b=0
xr56 low55 low56 vss rppd w=1u l=3.62u b=0
xr57 low56 low57 vss rppd w=1u l=3.62u b=0
xr58 low57 low58 vss rppd w=1u l=3.62u b=0
xr59 low58 low59 vss rppd w=1u l=3.62u b=0
xr60 low59 low60 vss rppd w=1u l=3.62u b=0
xr61 low60 low61 vss rppd w=1u l=3.62u b=0
xr62 low61 low62 vss rppd w=1u l=3.62u b=0
xr63 low62 low63 vss rppd w=1u l=3.62u b=0
xr64 low63 low64 vss rppd w=1u l=3.62u b=0
xr65 low64 tap0 vss rppd w=1u l=3.62u b=0

* one unit a step, taps 0 to 31
xr66 tap0 tap1 vss rppd w=1u l=3.62u b=0
xr67 tap1 tap2 vss rppd w=1u l=3.62u b=0
xr68 tap2 tap3 vss rppd w=1u l=3.62u b=0
xr69 tap3 tap4 vss rppd w=1u l=3.62u b=0
xr70 tap4 tap5 vss rppd w=1u l=3.62u b=0
xr71 tap5 tap6 vss rppd w=1u l=3.62u b=0
xr72 tap6 tap7 vss rppd w=1u l=3.62u b=0
xr73 tap7 tap8 vss rppd w=1u l=3.62u b=0
xr74 tap8 tap9 vss rppd w=1u l=3.62u b=0
xr75 tap9 tap10 vss rppd w=1u l=3.62u b=0
xr76 tap10 tap11 vss rppd w=1u l=3.62u b=0
xr77 tap11 tap12 vss rppd w=1u l=3.62u b=0
xr78 tap12 tap13 vss rppd w=1u l=3.62u b=0
xr79 tap13 tap14 vss rppd w=1u l=3.62u b=0
xr80 tap14 tap15 vss rppd w=1u l=3.62u b=0
xr81 tap15 tap16 vss rppd w=1u l=3.62u b=0
xr82 tap16 tap17 vss rppd w=1u l=3.62u b=0
xr83 tap17 tap18 vss rppd w=1u l=3.62u b=0
xr84 tap18 tap19 vss rppd w=1u l=3.62u b=0
xr85 tap19 tap20 vss rppd w=1u l=3.62u b=0
xr86 tap20 tap21 vss rppd w=1u l=3.62u b=0
xr87 tap21 tap22 vss rppd w=1u l=3.62u b=0
xr88 tap22 tap23 vss rppd w=1u l=3.62u b=0
xr89 tap23 tap24 vss rppd w=1u l=3.62u b=0
xr90 tap24 tap25 vss rppd w=1u l=3.62u b=0
xr91 tap25 tap26 vss rppd w=1u l=3.62u b=0
xr92 tap26 tap27 vss rppd w=1u l=3.62u b=0
xr93 tap27 tap28 vss rppd w=1u l=3.62u b=0
xr94 tap28 tap29 vss rppd w=1u l=3.62u b=0
xr95 tap29 tap30 vss rppd w=1u l=3.62u b=0
xr96 tap30 tap31 vss rppd w=1u l=3.62u b=0

* four units above tap 31
xr97 tap31 high1 vss rppd w=1u l=3.62u b=0
xr98 high1 high2 vss rppd w=1u l=3.62u b=0
xr99 high2 high3 vss rppd w=1u l=3.62u b=0
xr100 high3 vref vss rppd w=1u l=3.62u b=0

* tree level 1, code0 picks between neighbouring taps
* Every tap sits at 0.65 V or above, where the NMOS hardly conducts at slow, so the PMOS sets the
* switch resistance and the NMOS only helps at typical and fast.
xt1_0lo_n tap0 code0_b level1_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 0.5 um conducts best at low signal; when off its gate sits below the taps, so it hardly leaks
xt1_0lo_p tap0 code0_t level1_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1 $ about 4.4 kOhm at 0.65 V at slow, against 11 kOhm allowed
xt1_0hi_n tap1 code0_t level1_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 $ every tree switch has these two sizes
xt1_0hi_p tap1 code0_b level1_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_1lo_n tap2 code0_b level1_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_1lo_p tap2 code0_t level1_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_1hi_n tap3 code0_t level1_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_1hi_p tap3 code0_b level1_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_2lo_n tap4 code0_b level1_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_2lo_p tap4 code0_t level1_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_2hi_n tap5 code0_t level1_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_2hi_p tap5 code0_b level1_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_3lo_n tap6 code0_b level1_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_3lo_p tap6 code0_t level1_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_3hi_n tap7 code0_t level1_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_3hi_p tap7 code0_b level1_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_4lo_n tap8 code0_b level1_4 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_4lo_p tap8 code0_t level1_4 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_4hi_n tap9 code0_t level1_4 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_4hi_p tap9 code0_b level1_4 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_5lo_n tap10 code0_b level1_5 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_5lo_p tap10 code0_t level1_5 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_5hi_n tap11 code0_t level1_5 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_5hi_p tap11 code0_b level1_5 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_6lo_n tap12 code0_b level1_6 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_6lo_p tap12 code0_t level1_6 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_6hi_n tap13 code0_t level1_6 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_6hi_p tap13 code0_b level1_6 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_7lo_n tap14 code0_b level1_7 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_7lo_p tap14 code0_t level1_7 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_7hi_n tap15 code0_t level1_7 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_7hi_p tap15 code0_b level1_7 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_8lo_n tap16 code0_b level1_8 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_8lo_p tap16 code0_t level1_8 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_8hi_n tap17 code0_t level1_8 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_8hi_p tap17 code0_b level1_8 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_9lo_n tap18 code0_b level1_9 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_9lo_p tap18 code0_t level1_9 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_9hi_n tap19 code0_t level1_9 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_9hi_p tap19 code0_b level1_9 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_10lo_n tap20 code0_b level1_10 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_10lo_p tap20 code0_t level1_10 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_10hi_n tap21 code0_t level1_10 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_10hi_p tap21 code0_b level1_10 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_11lo_n tap22 code0_b level1_11 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_11lo_p tap22 code0_t level1_11 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_11hi_n tap23 code0_t level1_11 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_11hi_p tap23 code0_b level1_11 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_12lo_n tap24 code0_b level1_12 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_12lo_p tap24 code0_t level1_12 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_12hi_n tap25 code0_t level1_12 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_12hi_p tap25 code0_b level1_12 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_13lo_n tap26 code0_b level1_13 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_13lo_p tap26 code0_t level1_13 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_13hi_n tap27 code0_t level1_13 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_13hi_p tap27 code0_b level1_13 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_14lo_n tap28 code0_b level1_14 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_14lo_p tap28 code0_t level1_14 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_14hi_n tap29 code0_t level1_14 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_14hi_p tap29 code0_b level1_14 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_15lo_n tap30 code0_b level1_15 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_15lo_p tap30 code0_t level1_15 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt1_15hi_n tap31 code0_t level1_15 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt1_15hi_p tap31 code0_b level1_15 vdd sg13_lv_pmos w=4u l=0.2u ng=1

* tree level 2, code1
xt2_0lo_n level1_0 code1_b level2_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_0lo_p level1_0 code1_t level2_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_0hi_n level1_1 code1_t level2_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_0hi_p level1_1 code1_b level2_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_1lo_n level1_2 code1_b level2_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_1lo_p level1_2 code1_t level2_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_1hi_n level1_3 code1_t level2_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_1hi_p level1_3 code1_b level2_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_2lo_n level1_4 code1_b level2_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_2lo_p level1_4 code1_t level2_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_2hi_n level1_5 code1_t level2_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_2hi_p level1_5 code1_b level2_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_3lo_n level1_6 code1_b level2_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_3lo_p level1_6 code1_t level2_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_3hi_n level1_7 code1_t level2_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_3hi_p level1_7 code1_b level2_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_4lo_n level1_8 code1_b level2_4 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_4lo_p level1_8 code1_t level2_4 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_4hi_n level1_9 code1_t level2_4 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_4hi_p level1_9 code1_b level2_4 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_5lo_n level1_10 code1_b level2_5 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_5lo_p level1_10 code1_t level2_5 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_5hi_n level1_11 code1_t level2_5 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_5hi_p level1_11 code1_b level2_5 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_6lo_n level1_12 code1_b level2_6 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_6lo_p level1_12 code1_t level2_6 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_6hi_n level1_13 code1_t level2_6 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_6hi_p level1_13 code1_b level2_6 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_7lo_n level1_14 code1_b level2_7 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_7lo_p level1_14 code1_t level2_7 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt2_7hi_n level1_15 code1_t level2_7 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt2_7hi_p level1_15 code1_b level2_7 vdd sg13_lv_pmos w=4u l=0.2u ng=1

* tree level 3, code2
xt3_0lo_n level2_0 code2_b level3_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_0lo_p level2_0 code2_t level3_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_0hi_n level2_1 code2_t level3_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_0hi_p level2_1 code2_b level3_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_1lo_n level2_2 code2_b level3_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_1lo_p level2_2 code2_t level3_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_1hi_n level2_3 code2_t level3_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_1hi_p level2_3 code2_b level3_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_2lo_n level2_4 code2_b level3_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_2lo_p level2_4 code2_t level3_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_2hi_n level2_5 code2_t level3_2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_2hi_p level2_5 code2_b level3_2 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_3lo_n level2_6 code2_b level3_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_3lo_p level2_6 code2_t level3_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt3_3hi_n level2_7 code2_t level3_3 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt3_3hi_p level2_7 code2_b level3_3 vdd sg13_lv_pmos w=4u l=0.2u ng=1

* tree level 4, code3
xt4_0lo_n level3_0 code3_b level4_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt4_0lo_p level3_0 code3_t level4_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt4_0hi_n level3_1 code3_t level4_0 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt4_0hi_p level3_1 code3_b level4_0 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt4_1lo_n level3_2 code3_b level4_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt4_1lo_p level3_2 code3_t level4_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt4_1hi_n level3_3 code3_t level4_1 vss sg13_lv_nmos w=1u l=0.5u ng=1
xt4_1hi_p level3_3 code3_b level4_1 vdd sg13_lv_pmos w=4u l=0.2u ng=1

* tree level 5, code4
xt5_0lo_n level4_0 code4_b held vss sg13_lv_nmos w=1u l=0.5u ng=1
xt5_0lo_p level4_0 code4_t held vdd sg13_lv_pmos w=4u l=0.2u ng=1
xt5_0hi_n level4_1 code4_t held vss sg13_lv_nmos w=1u l=0.5u ng=1
xt5_0hi_p level4_1 code4_b held vdd sg13_lv_pmos w=4u l=0.2u ng=1

* hold cap
xhold held vss cap_cmim w=57.7u l=57.7u $ 5 pF, so the 5 fC a fast droop draws moves ref by 1 mV at most

* replica of the sense path
* A unit resistor and an always-on copy of a mux channel give inn the impedance that inp
* sees at the trip point, so common-mode kicks during evaluation cancel.
xreplica_r held replica_in vss rppd w=1u l=3.62u b=0 $ same unit as the string, about the 1 kOhm rail source
xreplica_tg1n replica_in vdd replica_mid vss sg13_lv_nmos w=8u l=0.5u ng=2 $ mux channel sizes throughout
xreplica_tg1p replica_in vss replica_mid vdd sg13_lv_pmos w=28u l=0.2u ng=4
xreplica_tg2n replica_mid vdd ref vss sg13_lv_nmos w=2u l=0.5u ng=1
xreplica_tg2p replica_mid vss ref vdd sg13_lv_pmos w=28u l=0.2u ng=4
xreplica_shunt replica_mid vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ kept off, it loads replica_mid as the mux shunt does
.ends ladder
