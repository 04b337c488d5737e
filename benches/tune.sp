* tune: common locked frequency at both ends of the common tune, zero outer detune
.param t_en=2n test_on=0
.include benches/array_sources.inc

.param t_switch=200n t_lo_end=200n t_hi_end=320n
Vtune vtunex 0 pwl(0 0 {t_switch} 0 {t_switch+1n} 1.8)
Vdet1 vdet1x 0 {vdetc}
Vdet4 vdet4x 0 {vdetc}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.tran 12p {t_hi_end} 0 12p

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
