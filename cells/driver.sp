.subckt driver in out vdd vss

* slow first stage (fan-out near 9): its delay about equals the latch's and the
* output stage's together, so a shift of p against n (sf, fs, temperature)
* moves rise and fall delay alike
xmn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output stage into the pa gate, p to n ratio trims the skew
xmn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmp2 out mid vdd vdd sg13_lv_pmos w=26.6u l=0.13u ng=6 as=6.029p ad=4.522p ps=38.19u pd=28.64u

* wire
xwmid mid vss cparasitic c=1f
xwout out vss cparasitic c=5f
.ends
