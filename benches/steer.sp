* steer: phase progression over a stair of symmetric outer detune levels on each sign
.param t_en=2n test_on=0
.include benches/array_sources.inc

* outer detune stair to 0.40 V a sign (0.04 V steps to 0.25 V, then 0.05 V), each level held 90 ns (40 ns to
* settle, then the 50 ns lock window), outer elements opposite; 0.40 V is inside the detune span at every corner
.param t_zero=200n t_plus1=290n t_plus2=380n t_plus3=470n t_plus4=560n t_plus5=650n t_plus6=740n t_plus7=830n t_plus8=920n t_plus9=1010n t_minus1=1100n t_minus2=1190n t_minus3=1280n t_minus4=1370n t_minus5=1460n t_minus6=1550n t_minus7=1640n t_minus8=1730n t_minus9=1820n
Vdet1 vdet1x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc+0.05} 290n {vdetc+0.05} 291n {vdetc+0.09} 380n {vdetc+0.09} 381n {vdetc+0.13} 470n {vdetc+0.13} 471n {vdetc+0.17} 560n {vdetc+0.17} 561n {vdetc+0.21} 650n {vdetc+0.21} 651n {vdetc+0.25} 740n {vdetc+0.25} 741n {vdetc+0.3} 830n {vdetc+0.3} 831n {vdetc+0.35} 920n {vdetc+0.35} 921n {vdetc+0.4} 1010n {vdetc+0.4} 1011n {vdetc-0.05} 1100n {vdetc-0.05} 1101n {vdetc-0.09} 1190n {vdetc-0.09} 1191n {vdetc-0.13} 1280n {vdetc-0.13} 1281n {vdetc-0.17} 1370n {vdetc-0.17} 1371n {vdetc-0.21} 1460n {vdetc-0.21} 1461n {vdetc-0.25} 1550n {vdetc-0.25} 1551n {vdetc-0.3} 1640n {vdetc-0.3} 1641n {vdetc-0.35} 1730n {vdetc-0.35} 1731n {vdetc-0.4} 1820n {vdetc-0.4})
Vdet4 vdet4x 0 pwl(0 {vdetc} 200n {vdetc} 201n {vdetc-0.05} 290n {vdetc-0.05} 291n {vdetc-0.09} 380n {vdetc-0.09} 381n {vdetc-0.13} 470n {vdetc-0.13} 471n {vdetc-0.17} 560n {vdetc-0.17} 561n {vdetc-0.21} 650n {vdetc-0.21} 651n {vdetc-0.25} 740n {vdetc-0.25} 741n {vdetc-0.3} 830n {vdetc-0.3} 831n {vdetc-0.35} 920n {vdetc-0.35} 921n {vdetc-0.4} 1010n {vdetc-0.4} 1011n {vdetc+0.05} 1100n {vdetc+0.05} 1101n {vdetc+0.09} 1190n {vdetc+0.09} 1191n {vdetc+0.13} 1280n {vdetc+0.13} 1281n {vdetc+0.17} 1370n {vdetc+0.17} 1371n {vdetc+0.21} 1460n {vdetc+0.21} 1461n {vdetc+0.25} 1550n {vdetc+0.25} 1551n {vdetc+0.3} 1640n {vdetc+0.3} 1641n {vdetc+0.35} 1730n {vdetc+0.35} 1731n {vdetc+0.4} 1820n {vdetc+0.4})
Vtune vtunex 0 {vtune_band}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.include benches/integration.inc
.tran 12p 1820n 0 12p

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
