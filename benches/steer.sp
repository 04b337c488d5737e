* steer: phase progression over a stair of symmetric outer detune levels on each sign
.param t_en=2n test_on=0
.include benches/array_sources.inc

* outer detune stair, each level held 70 ns, outer elements opposite
.param t_zero=200n t_plus1=270n t_plus2=340n t_plus3=410n t_plus4=480n t_plus5=550n t_minus1=620n t_minus2=690n t_minus3=760n t_minus4=830n t_minus5=900n
Vdet1 vdet1x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc+0.04} 270n {vdetc+0.04} 271n {vdetc+0.07} 340n {vdetc+0.07} 341n {vdetc+0.1} 410n {vdetc+0.1} 411n {vdetc+0.13} 480n {vdetc+0.13} 481n {vdetc+0.16} 550n {vdetc+0.16} 551n {vdetc-0.04} 620n {vdetc-0.04} 621n {vdetc-0.07} 690n {vdetc-0.07} 691n {vdetc-0.1} 760n {vdetc-0.1} 761n {vdetc-0.13} 830n {vdetc-0.13} 831n {vdetc-0.16} 900n {vdetc-0.16})
Vdet4 vdet4x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc-0.04} 270n {vdetc-0.04} 271n {vdetc-0.07} 340n {vdetc-0.07} 341n {vdetc-0.1} 410n {vdetc-0.1} 411n {vdetc-0.13} 480n {vdetc-0.13} 481n {vdetc-0.16} 550n {vdetc-0.16} 551n {vdetc+0.04} 620n {vdetc+0.04} 621n {vdetc+0.07} 690n {vdetc+0.07} 691n {vdetc+0.1} 760n {vdetc+0.1} 761n {vdetc+0.13} 830n {vdetc+0.13} 831n {vdetc+0.16} 900n {vdetc+0.16})
Vtune vtunex 0 0.9
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.tran 8p 900n 0 8p

.control
set num_threads=1
option klu
run
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames
wrdata waves.txt d1 d2 d3 d4
.endc
.end
