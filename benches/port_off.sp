* port_off: supply current of the four test switches, eight detector ports, three mixers and the mux outside test and in test

.param vcm=1.0 fin=2.44g apk=0.22 t_test=60n

* supply of the test circuitry alone, with en high throughout
Vsupply vdd 0 {vdd}
Ven enx 0 {vdd}
Ren enx en 50
Vtest testx 0 pwl(0 0 {t_test} 0 {t_test+200p} {vdd})
Rtest testx test_en 50

* follower-like drive, the same for every element
Vinp srcp_x 0 sin({vcm} {apk} {fin} 0.5n 0 0)
Vinn srcn_x 0 sin({vcm} {-apk} {fin} 0.5n 0 0)
Rinp srcp_x srcp 150
Rinn srcn_x srcn 150

* switches and ports of four elements
xs1 vdd 0 en test_en vp1 lo1p lo1n sig1p sig1n hold1 test_switch
xa1 vp1 0 srcp srcn lo1p lo1n hold1 pd_port_a
xb1 vp1 0 srcp srcn sig1p sig1n hold1 pd_port_b
xs2 vdd 0 en test_en vp2 lo2p lo2n sig2p sig2n hold2 test_switch
xa2 vp2 0 srcp srcn lo2p lo2n hold2 pd_port_a
xb2 vp2 0 srcp srcn sig2p sig2n hold2 pd_port_b
xs3 vdd 0 en test_en vp3 lo3p lo3n sig3p sig3n hold3 test_switch
xa3 vp3 0 srcp srcn lo3p lo3n hold3 pd_port_a
xb3 vp3 0 srcp srcn sig3p sig3n hold3 pd_port_b
xs4 vdd 0 en test_en vp4 lo4p lo4n sig4p sig4n hold4 test_switch
xa4 vp4 0 srcp srcn lo4p lo4n hold4 pd_port_a
xb4 vp4 0 srcp srcn sig4p sig4n hold4 pd_port_b

* mixers as in the array, and the mux with its enable low
xm12 0 lo2p lo2n sig1p sig1n pd12 pd_mix
xm23 0 lo3p lo3n sig2p sig2n pd23 pd_mix
xm34 0 lo4p lo4n sig3p sig3n pd34 pd_mix
Vsel sel 0 0
Vmuxen mux_en 0 0
xmux vdd 0 pd12 pd23 pd34 0 sel sel mux_en tp tmux
Ctp tp 0 5p
Rtp tp 0 1meg

.save i(vsupply) v(vp1) v(lo1p) v(sig1p)

.control
set num_threads=1
option klu
tran 8p 260n 0 8p
meas tran i_off avg i(vsupply) from=20n to=55n
meas tran vport_off max v(vp1) from=20n to=55n
meas tran out_off max v(lo1p) from=20n to=55n
meas tran i_test avg i(vsupply) from=220n to=260n
let off_ua = -i_off*1e6
let test_ma = -i_test*1e3
print off_ua
print test_ma
print vport_off
print out_off
.endc
.end
