* sources and loads of the array benches, as the port table gives them
.include spice/ebesync.spice

.param vdetc='vdd-1.18'
* Tank noise for start-up: 4kT/Rp with Rp = 610 ohm is 2.7e-23 A^2/Hz, which a
* random current held for 20 ps matches at 0.82 uA rms. Seeded, so runs repeat.
.param kick_rms=0.82u kick_share=0 kick_pol3=1

* supply and ground through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd 1n
Rpkgs 0 vpkgs 0.2
Lpkgs vpkgs vssi 1n

* bias current from a tester source
Ibias vbat ibias 50u
Rbias vbat ibias 1meg
Cbias vbat ibias 1p

* enable through 50 ohm with 200 ps edges
Ven enx 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
Ren enx en 50

* test enable from the tester, high (test_on=1) or low for the whole run; every bench sets test_on
Vtest testx 0 pwl(0 0 1n 0 1.2n {test_on*vdd})
Rtest testx test_en 50

* common tune and detune lines from DAC buffers, driven by each bench's vtunex, vdet1x, vdet4x
Rtune vtunex vtune 100
Ctune vtune 0 10p
Rdet1 vdet1x vdet1 100
Cdet1 vdet1 0 10p
Rdet4 vdet4x vdet4 100
Cdet4 vdet4 0 10p

* output loads and the tester channel on the test pin
Co1p out1p 0 100f
Co1n out1n 0 100f
Co2p out2p 0 100f
Co2n out2n 0 100f
Co3p out3p 0 100f
Co3n out3n 0 100f
Co4p out4p 0 100f
Co4n out4n 0 100f
Ctp tp 0 5p
Rtp tp 0 1meg

xdut vdd vssi ibias en vtune vdet1 vdet4 out1p out1n out2p out2n out3p out3n out4p out4n tp sel0 sel1 mux_en test_en ebesync

* Seeded tank noise through start-up, one stream per element (kick_share=1 gives all four one
* stream). The steps are rounded and start 5 ps off the ns grid: a step that lands on the enable
* edge stalls the time step.
.param t_kick={t_en+10n}
Vkick kg 0 pwl(0 1 {t_kick} 1 {t_kick+1n} 0)
.include build/kick.inc
Rn1 n1 n1f 1k
Cn1 n1f 0 5f
Rn2 n2 n2f 1k
Cn2 n2f 0 5f
Rn3 n3 n3f 1k
Cn3 n3f 0 5f
Rn4 n4 n4f 1k
Cn4 n4f 0 5f
Bk1 xdut.t1n xdut.t1p I={kick_rms}*v(kg)*v(n1f)
Bk2 xdut.t2n xdut.t2p I={kick_rms}*v(kg)*((1-kick_share)*v(n2f)+kick_share*v(n1f))
Bk3 xdut.t3n xdut.t3p I={kick_rms}*v(kg)*{kick_pol3}*((1-kick_share)*v(n3f)+kick_share*v(n1f))
Bk4 xdut.t4n xdut.t4p I={kick_rms}*v(kg)*((1-kick_share)*v(n4f)+kick_share*v(n1f))
