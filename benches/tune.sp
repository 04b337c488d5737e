* tune: locked frequency and zero-detune steps at vtune 0, 0.9 and 1.8 V, from the kick and from its mirror image
.param t_en=2n test_on=0
.include benches/array_sources.inc

* tune stair; each later level settles 60 ns ahead of its 50 ns lock window
.param t_mid_switch=200n t_hi_switch=310n t_lo_end=200n t_mid_end=310n t_hi_end=420n
Vtune vtunex 0 pwl(0 0 {t_mid_switch} 0 {t_mid_switch+1n} 0.9 {t_hi_switch} 0.9 {t_hi_switch+1n} 1.8)
Vdet1 vdet1x 0 {vdetc}
Vdet4 vdet4x 0 {vdetc}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

* Mirrored kick: element 1's stream on element 4 and so on, off in the first run. The array is
* mirror-symmetric, so a broken symmetry at zero detune shows as mirrored steps.
.param kick_mirror_rms=0
Bm1 xdut.t1n xdut.t1p I={kick_mirror_rms}*v(kg)*v(n4f)
Bm2 xdut.t2n xdut.t2p I={kick_mirror_rms}*v(kg)*v(n3f)
Bm3 xdut.t3n xdut.t3p I={kick_mirror_rms}*v(kg)*v(n2f)
Bm4 xdut.t4n xdut.t4p I={kick_mirror_rms}*v(kg)*v(n1f)

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.tran 12p {t_hi_end} 0 12p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
run
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
wrdata waves.txt d1 d2 d3 d4

* mirrored kick
alterparam kick_rms=0
alterparam kick_mirror_rms=0.82u
reset
run
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
wrdata waves_mirror.txt d1 d2 d3 d4
.endc
.end
