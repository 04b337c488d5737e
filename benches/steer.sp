* steer: phase progression over a stair of outer detune levels on one sign, run once a sign from DC
.param t_en=2n test_on=0
.include benches/array_sources.inc

* outer detune stair to 0.40 V on one sign (0.04 V steps to 0.25 V, then 0.05 V), each level held 90 ns (40 ns to
* settle, then the 50 ns lock window), outer elements opposite; side = -1 runs the other sign from DC
.param side=1
.param t_zero=200n t_plus1=290n t_plus2=380n t_plus3=470n t_plus4=560n t_plus5=650n t_plus6=740n t_plus7=830n t_plus8=920n t_plus9=1010n
Vdet1 vdet1x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc+side*0.05} 290n {vdetc+side*0.05} 291n {vdetc+side*0.09} 380n {vdetc+side*0.09} 381n {vdetc+side*0.13} 470n {vdetc+side*0.13} 471n {vdetc+side*0.17} 560n {vdetc+side*0.17} 561n {vdetc+side*0.21} 650n {vdetc+side*0.21} 651n {vdetc+side*0.25} 740n {vdetc+side*0.25} 741n {vdetc+side*0.3} 830n {vdetc+side*0.3} 831n {vdetc+side*0.35} 920n {vdetc+side*0.35} 921n {vdetc+side*0.4} 1010n {vdetc+side*0.4})
Vdet4 vdet4x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc-side*0.05} 290n {vdetc-side*0.05} 291n {vdetc-side*0.09} 380n {vdetc-side*0.09} 381n {vdetc-side*0.13} 470n {vdetc-side*0.13} 471n {vdetc-side*0.17} 560n {vdetc-side*0.17} 561n {vdetc-side*0.21} 650n {vdetc-side*0.21} 651n {vdetc-side*0.25} 740n {vdetc-side*0.25} 741n {vdetc-side*0.3} 830n {vdetc-side*0.3} 831n {vdetc-side*0.35} 920n {vdetc-side*0.35} 921n {vdetc-side*0.4} 1010n {vdetc-side*0.4})
Vtune vtunex 0 {vtune_band}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.include benches/integration.inc
.tran 12p 1010n 0 12p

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
