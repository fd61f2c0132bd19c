.subckt driver in out vdd vss

* four inverters tapered from the latch to the pa gate
* the first and third stages (pull-downs on a rising edge) are slower than the second and the
* output stage, so a rising edge passes as much pull-down delay as pull-up delay in the latch's
* set pmos, the second stage and the output stage, and a shift of p against n moves rise and fall
* delay alike. a single slow stage balanced the same way but took over 300 ps to settle at
* slow_cold and pulled an edge one tap after another up to 77 ps early. these stages settle
* within about one tap there.
xmn1 mid in vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
xmp1 mid in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* the second stage's p to n ratio trims the skew
xmn2 inner mid vss vss sg13_lv_nmos w=2.27u l=0.13u ng=1 as=0.772p ad=0.772p ps=5.22u pd=5.22u
xmp2 inner mid vdd vdd sg13_lv_pmos w=4.7u l=0.13u ng=1 as=1.598p ad=1.598p ps=10.08u pd=10.08u

xmn3 pre inner vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp3 pre inner vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u

* output stage into the pa gate
xmn4 out pre vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmp4 out pre vdd vdd sg13_lv_pmos w=26.6u l=0.13u ng=6 as=6.029p ad=4.522p ps=38.19u pd=28.64u

* wire
xwmid mid vss cparasitic c=1f
xwinner inner vss cparasitic c=1f
xwpre pre vss cparasitic c=1f
xwout out vss cparasitic c=5f
.ends
