* steer: phase progression over a stair of symmetric outer detune levels on each sign
.param t_en=2n
.include benches/array_sources.inc

* detune levels, outer elements opposite
.param dv1=0.05 dv2=0.10 dv3=0.15 dv4=0.20
.param t_zero=200n t_plus1=280n t_plus2=360n t_plus3=440n t_plus4=520n t_minus1=640n t_minus2=720n t_minus3=800n t_minus4=880n
Vtune vtunex 0 0.9
Vdet1 vdet1x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc+dv1} 280n {vdetc+dv1} 281n {vdetc+dv2} 360n {vdetc+dv2} 361n {vdetc+dv3} 440n {vdetc+dv3} 441n {vdetc+dv4} 520n {vdetc+dv4} 521n {vdetc-dv1} 640n {vdetc-dv1} 641n {vdetc-dv2} 720n {vdetc-dv2} 721n {vdetc-dv3} 800n {vdetc-dv3} 801n {vdetc-dv4} 880n {vdetc-dv4})
Vdet4 vdet4x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc-dv1} 280n {vdetc-dv1} 281n {vdetc-dv2} 360n {vdetc-dv2} 361n {vdetc-dv3} 440n {vdetc-dv3} 441n {vdetc-dv4} 520n {vdetc-dv4} 521n {vdetc+dv1} 640n {vdetc+dv1} 641n {vdetc+dv2} 720n {vdetc+dv2} 721n {vdetc+dv3} 800n {vdetc+dv3} 801n {vdetc+dv4} 880n {vdetc+dv4})
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.tran 4p 880n 0 4p

.control
set num_threads=1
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
