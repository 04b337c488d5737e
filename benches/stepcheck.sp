* stepcheck: the array's steady steps at 0.1 V of outer detune with the 12 ps maximum step and with 6 ps
.param t_en=2n test_on=0
.include benches/array_sources.inc

.param dv=0.1 t_stop=260n
Vtune vtunex 0 0.9
Vdet1 vdet1x 0 {vdetc+dv}
Vdet4 vdet4x 0 {vdetc-dv}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran 12p 260n 0 12p
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
wrdata waves.txt d1 d2 d3 d4
tran 6p 260n 0 6p
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
wrdata waves_half.txt d1 d2 d3 d4
.endc
.end
