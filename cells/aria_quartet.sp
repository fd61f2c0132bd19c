* aria_quartet top level

.subckt aria_quartet_core clk_ref en ibias w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 tap4 tap6 out vdd vss

* delay-locked line
xdll clk_ref en ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vn vp vdd vss dll

* four dtcs, one quarter each
xdtc0 tap0 tap1 w0 w1 w2 w3 w4 w5 w6 w7 vn vp setb0 rst0 vdd vss dtc
xdtc1 tap2 tap3 w8 w9 w10 w11 w12 w13 w14 w15 vn vp setb1 rst1 vdd vss dtc
xdtc2 tap4 tap5 w16 w17 w18 w19 w20 w21 w22 w23 vn vp setb2 rst2 vdd vss dtc
xdtc3 tap6 tap7 w24 w25 w26 w27 w28 w29 w30 w31 vn vp setb3 rst3 vdd vss dtc

* output
xlatch setb0 setb1 setb2 setb3 rst0 rst1 rst2 rst3 en q vdd vss steer_latch
xdriver q out vdd vss driver

* estimated wire loads
xwtap0 tap0 vss cparasitic c=10f
xwtap1 tap1 vss cparasitic c=10f
xwtap2 tap2 vss cparasitic c=10f
xwtap3 tap3 vss cparasitic c=10f
xwtap4 tap4 vss cparasitic c=10f
xwtap5 tap5 vss cparasitic c=10f
xwtap6 tap6 vss cparasitic c=10f
xwtap7 tap7 vss cparasitic c=10f
xwvn vn vss cparasitic c=20f
xwvp vp vss cparasitic c=20f
xwsetb0 setb0 vss cparasitic c=10f
xwrst0 rst0 vss cparasitic c=10f
xwsetb1 setb1 vss cparasitic c=10f
xwrst1 rst1 vss cparasitic c=10f
xwsetb2 setb2 vss cparasitic c=10f
xwrst2 rst2 vss cparasitic c=10f
xwsetb3 setb3 vss cparasitic c=10f
xwrst3 rst3 vss cparasitic c=10f
xwq q vss cparasitic c=5f
xwen en vss cparasitic c=10f
.ends aria_quartet_core

.subckt aria_quartet clk_ref en ibias code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31 out vdd vss
xcore clk_ref en ibias w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 tap4 tap6 out vdd vss aria_quartet_core
xregister code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31 tap4 tap6 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 vdd vss code_register

* estimated wire loads
xwcode0 code0 vss cparasitic c=5f
xwcode1 code1 vss cparasitic c=5f
xwcode2 code2 vss cparasitic c=5f
xwcode3 code3 vss cparasitic c=5f
xwcode4 code4 vss cparasitic c=5f
xwcode5 code5 vss cparasitic c=5f
xwcode6 code6 vss cparasitic c=5f
xwcode7 code7 vss cparasitic c=5f
xwcode8 code8 vss cparasitic c=5f
xwcode9 code9 vss cparasitic c=5f
xwcode10 code10 vss cparasitic c=5f
xwcode11 code11 vss cparasitic c=5f
xwcode12 code12 vss cparasitic c=5f
xwcode13 code13 vss cparasitic c=5f
xwcode14 code14 vss cparasitic c=5f
xwcode15 code15 vss cparasitic c=5f
xwcode16 code16 vss cparasitic c=5f
xwcode17 code17 vss cparasitic c=5f
xwcode18 code18 vss cparasitic c=5f
xwcode19 code19 vss cparasitic c=5f
xwcode20 code20 vss cparasitic c=5f
xwcode21 code21 vss cparasitic c=5f
xwcode22 code22 vss cparasitic c=5f
xwcode23 code23 vss cparasitic c=5f
xwcode24 code24 vss cparasitic c=5f
xwcode25 code25 vss cparasitic c=5f
xwcode26 code26 vss cparasitic c=5f
xwcode27 code27 vss cparasitic c=5f
xwcode28 code28 vss cparasitic c=5f
xwcode29 code29 vss cparasitic c=5f
xwcode30 code30 vss cparasitic c=5f
xwcode31 code31 vss cparasitic c=5f
xwword0 w0 vss cparasitic c=5f
xwword1 w1 vss cparasitic c=5f
xwword2 w2 vss cparasitic c=5f
xwword3 w3 vss cparasitic c=5f
xwword4 w4 vss cparasitic c=5f
xwword5 w5 vss cparasitic c=5f
xwword6 w6 vss cparasitic c=5f
xwword7 w7 vss cparasitic c=5f
xwword8 w8 vss cparasitic c=5f
xwword9 w9 vss cparasitic c=5f
xwword10 w10 vss cparasitic c=5f
xwword11 w11 vss cparasitic c=5f
xwword12 w12 vss cparasitic c=5f
xwword13 w13 vss cparasitic c=5f
xwword14 w14 vss cparasitic c=5f
xwword15 w15 vss cparasitic c=5f
xwword16 w16 vss cparasitic c=5f
xwword17 w17 vss cparasitic c=5f
xwword18 w18 vss cparasitic c=5f
xwword19 w19 vss cparasitic c=5f
xwword20 w20 vss cparasitic c=5f
xwword21 w21 vss cparasitic c=5f
xwword22 w22 vss cparasitic c=5f
xwword23 w23 vss cparasitic c=5f
xwword24 w24 vss cparasitic c=5f
xwword25 w25 vss cparasitic c=5f
xwword26 w26 vss cparasitic c=5f
xwword27 w27 vss cparasitic c=5f
xwword28 w28 vss cparasitic c=5f
xwword29 w29 vss cparasitic c=5f
xwword30 w30 vss cparasitic c=5f
xwword31 w31 vss cparasitic c=5f
.ends aria_quartet
