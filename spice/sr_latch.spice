* sr_latch: holds the comparator decision between evaluations

.subckt sr_latch s r q qb vdd vss

* cross-coupled nor pair
xsn1 hold r vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xsn2 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp1 hold_mid r vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xsp2 hold holdb hold_mid vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xrn1 holdb s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xrn2 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp1 holdb_mid s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xrp2 holdb hold holdb_mid vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

* output gates
xqn1 q r vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqn2 q holdb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqp1 q_mid r vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xqp2 q holdb q_mid vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xqbn1 qb s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqbn2 qb hold vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xqbp1 qb_mid s vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
xqbp2 qb hold qb_mid vdd sg13_lv_pmos w=3.0u l=0.13u ng=2

.ends sr_latch
