* sr_latch: holds the comparator decision between evaluations

.subckt sr_latch s r q qb vdd vss

* nor pair
xsn1 hold r vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1          ; input device, pulls hold down in one stage
xsn2 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; feedback only has to keep the state
xsp1 hold_mid r vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xsp2 hold holdb hold_mid vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xrn1 holdb s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xrn2 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp1 holdb_mid s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xrp2 holdb hold holdb_mid vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

* output gates
* Each output is a nor of the opposite latch node and the input that clears it,
* so q falls one stage after r and rises two stages after s. A plain inverter
* buffer would take three stages on one of the edges.
xqn1 q r vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1             ; 5 fF of logic input in about 40 ps at typical
xqn2 q holdb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqp1 q_mid r vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2         ; stacked, so three times the nmos width
xqp2 q holdb q_mid vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xqbn1 qb s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqbn2 qb hold vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqbp1 qb_mid s vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xqbp2 qb hold qb_mid vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

.ends sr_latch
