solver_smoke: solver words through d_cosim to code0..code31

.option method=gear reltol=1e-4
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* 400 MHz reference through 50 ohm, rising edges at 0.2 + 2.5 n ns
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
rclk clk_source clk_ref 50
xwclk clk_ref vss cparasitic c=5f

* reset released at 1 ns, en high from the edge at 7.7 ns
vrst rst_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_source solver_rst_n 1k
xwrst solver_rst_n vss cparasitic c=2f
ven en_source 0 pwl(0 0 6n 0 6.05n {vdd})
ren en_source en 1k
xwen en vss cparasitic c=2f

.model solver_dphi_source d_source(input_file="$ROOT/tests/cases/solver_smoke_dphi.txt")
.include $ROOT/benches/solver_cosim.inc

* code register d inputs
xload0n load0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload0p load0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire0 code0 vss cparasitic c=5f
xload1n load1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1p load1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire1 code1 vss cparasitic c=5f
xload2n load2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2p load2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire2 code2 vss cparasitic c=5f
xload3n load3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload3p load3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire3 code3 vss cparasitic c=5f
xload4n load4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload4p load4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire4 code4 vss cparasitic c=5f
xload5n load5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload5p load5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire5 code5 vss cparasitic c=5f
xload6n load6 code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload6p load6 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire6 code6 vss cparasitic c=5f
xload7n load7 code7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload7p load7 code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire7 code7 vss cparasitic c=5f
xload8n load8 code8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload8p load8 code8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire8 code8 vss cparasitic c=5f
xload9n load9 code9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload9p load9 code9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire9 code9 vss cparasitic c=5f
xload10n load10 code10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload10p load10 code10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire10 code10 vss cparasitic c=5f
xload11n load11 code11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload11p load11 code11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire11 code11 vss cparasitic c=5f
xload12n load12 code12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload12p load12 code12 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire12 code12 vss cparasitic c=5f
xload13n load13 code13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload13p load13 code13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire13 code13 vss cparasitic c=5f
xload14n load14 code14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload14p load14 code14 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire14 code14 vss cparasitic c=5f
xload15n load15 code15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload15p load15 code15 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire15 code15 vss cparasitic c=5f
xload16n load16 code16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload16p load16 code16 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire16 code16 vss cparasitic c=5f
xload17n load17 code17 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload17p load17 code17 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire17 code17 vss cparasitic c=5f
xload18n load18 code18 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload18p load18 code18 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire18 code18 vss cparasitic c=5f
xload19n load19 code19 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload19p load19 code19 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire19 code19 vss cparasitic c=5f
xload20n load20 code20 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload20p load20 code20 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire20 code20 vss cparasitic c=5f
xload21n load21 code21 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload21p load21 code21 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire21 code21 vss cparasitic c=5f
xload22n load22 code22 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload22p load22 code22 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire22 code22 vss cparasitic c=5f
xload23n load23 code23 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload23p load23 code23 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire23 code23 vss cparasitic c=5f
xload24n load24 code24 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload24p load24 code24 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire24 code24 vss cparasitic c=5f
xload25n load25 code25 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload25p load25 code25 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire25 code25 vss cparasitic c=5f
xload26n load26 code26 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload26p load26 code26 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire26 code26 vss cparasitic c=5f
xload27n load27 code27 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload27p load27 code27 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire27 code27 vss cparasitic c=5f
xload28n load28 code28 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload28p load28 code28 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire28 code28 vss cparasitic c=5f
xload29n load29 code29 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload29p load29 code29 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire29 code29 vss cparasitic c=5f
xload30n load30 code30 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload30p load30 code30 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire30 code30 vss cparasitic c=5f
xload31n load31 code31 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload31p load31 code31 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire31 code31 vss cparasitic c=5f

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27) v(code28) v(code29) v(code30) v(code31) v(vdd)

.control
tran 5p 42n 0 10p
linearize
let half = 0.5 * v(vdd)[0]
let step = time[1] - time[0]

* words 1.6 ns after edges 10 to 16, the samples of edges 2 to 8
foreach edge 10 11 12 13 14 15 16
  let index = floor((0.2e-9 + 2.5e-9 * $edge + 1.6e-9) / step + 0.5)
  let word = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let word = word + (v(code$bit)[index] gt half) * 2^$bit
  end
  let word_$edge = word
  print word_$edge
end
rusage totalcputime
.endc
