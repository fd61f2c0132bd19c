.subckt steer_latch setb0 setb1 setb2 setb3 rst0 rst1 rst2 rst3 en q vdd vss

* set pull-ups behind the enable header
* header wide so head stays near vdd on a set edge, its drop slows rising edges most at slow_cold
xmh head enb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u
* 4.6u against 2.7u below balances rise and fall delay with the driver
xms0 q setb0 head vdd sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xms1 q setb1 head vdd sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xms2 q setb2 head vdd sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u
xms3 q setb3 head vdd sg13_lv_pmos w=4.6u l=0.13u ng=2 as=1.564p ad=0.782p ps=10.56u pd=5.28u

* reset pull-downs
* two fingers on a shared drain keep the load on q small
xmr0 q rst0 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xmr1 q rst1 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xmr2 q rst2 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u
xmr3 q rst3 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u

* enable
* enb drives 80u of header gate, settled within 0.3 ns at slow_cold
xmen enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmep enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* clears q against the keeper
xmc q enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper
* about 60 uA, a sixteenth of the set and reset drive, but enough to restore q
* within one edge spacing, so no delay depends on the previous edge
xmk1n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1p qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmk2n q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk2p q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
