* one element alone with its bias, sources and loads as in the array, for free-running frequency
.include spice/ebesync.spice

.param vdetc='vdd-1.18' kick_rms=0.82u test_on=0

* supply and ground through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd 1n
Rpkgs 0 vpkgs 0.2
Lpkgs vpkgs vssi 1n
xdecap vdd vssi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* bias current, enable, tune and detune lines
Ibias vbat ibias 50u
Rbias vbat ibias 1meg
Cbias vbat ibias 1p
Ven enx 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
Ren enx en 50
Vtest testx 0 {test_on*vdd}
Rtest testx test_en 50
Rtune vtunex vtune 100
Ctune vtune 0 10p
Rdet1 vdet1x vdet1 100
Cdet1 vdet1 0 10p

* the element with its followers loaded by the output pins and one mixer on its two ports
xbias vdd vssi ibias en nb nb2 ent vg bias
x1 vdd vssi vtune vdet1 vdet1 nb nb2 ent vg lp ln rp rn out1p out1n lop lon sigp sign t1p t1n test_en element
xmix vssi lop lon sigp sign pdout pd_mix

* Each element's share of the link runs. In phase a link carries no current, so its 15 fF a side
* loads the two tanks alike, half each; the end elements' free halves carry 7.5 fF.
Cwlp lp vssi 7.5f
Cwln ln vssi 7.5f
Cwrp rp vssi 7.5f
Cwrn rn vssi 7.5f

* the array's cross capacitors and line bypass, as every element sees them
xcxa t1p t1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcxb t1p t1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbyt vtune vssi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xby1 vdet1 vssi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
Cpd pdout 0 1p
Co1p out1p 0 100f
Co1n out1n 0 100f

* seeded tank noise through start-up
.param t_kick={t_en+10n}
Vkick kg 0 pwl(0 1 {t_kick} 1 {t_kick+1n} 0)
.include build/kick.inc
Rn1 n1 n1f 1k
Cn1 n1f 0 5f
Bk1 t1n t1p I={kick_rms}*v(kg)*v(n1f)
