* Ebesync top: four coupled elements, bias, detectors, test mux, supply decoupling
.include element.spice
.include ind_diff.spice

* share of the inner elements' detune varactor on the near line is (1+ksplit)/2
.param ksplit=-0.05

* Floorplan assumed for the wire loads: the four elements in a row at a 300 um pitch, the
* tune and detune lines running along the row on metal 3 (2 um, 0.9 nH and 7 ohm per 300 um
* segment) and fed at the middle of the row, and each link a 300 um run on metal 4 (15 fF a side).

.subckt ebesync vdd vss ibias en vtune vdet1 vdet4 out1p out1n out2p out2n out3p out3n out4p out4n
+ tp sel0 sel1 mux_en test_en
xbias vdd vss ibias en nb nb2 ent vg bias

* elements: outer ones 1:0 and 0:1, inner ones split; the cores hold the coupling halves
x1 vdd vss tune1 deta1 detb1 nb nb2 ent vg end1p end1n c12p c12n out1p out1n lo1p lo1n sig1p sig1n t1p t1n test_en element
x2 vdd vss tune2 deta2 detb2 nb nb2 ent vg c12p c12n c23p c23n out2p out2n lo2p lo2n sig2p sig2n t2p t2n test_en element
x3 vdd vss tune3 deta3 detb3 nb nb2 ent vg c23p c23n c34p c34n out3p out3n lo3p lo3n sig3p sig3n t3p t3n test_en element
x4 vdd vss tune4 deta4 detb4 nb nb2 ent vg c34p c34n end4p end4n out4p out4n lo4p lo4n sig4p sig4n t4p t4n test_en element

* detectors: B port of element i against A port of element i+1
xpd12 vss lo2p lo2n sig1p sig1n pd12 pd_mix
xpd23 vss lo3p lo3n sig2p sig2n pd23 pd_mix
xpd34 vss lo4p lo4n sig3p sig3n pd34 pd_mix

* element 1's A port and element 4's B port are spares: they load their followers as the others do,
* and nothing reads them

* test mux; its fourth channel reads vss
xmux vdd vss pd12 pd23 pd34 vss sel0 sel1 mux_en tp tmux

* wire load estimates: detector outputs run about 300 um to the mux
Cw12 pd12 vss 30f
Cw23 pd23 vss 30f
Cw34 pd34 vss 30f
Cwtp tp vss 40f

* link runs, and half a run on the free side of each end element so every core sees the same load;
* each core's coupling halves carry a 20 fF lead MIM across them, the free ones too
Cwl12p c12p vss 15f
Cwl12n c12n vss 15f
Cwl23p c23p vss 15f
Cwl23n c23n vss 15f
Cwl34p c34p vss 15f
Cwl34n c34n vss 15f
Cwe1p end1p vss 7.5f
Cwe1n end1n vss 7.5f
Cwe4p end4p vss 7.5f
Cwe4n end4n vss 7.5f

* Tank trim, two 98 fF MIMs on every tank. The links carry no lagging cross capacitors: a
* lagging link turns a phase difference into an amplitude difference, and at high tune the
* varactors turn that into frequency, which makes the in-phase state unstable at zero detune.
xtrim1a t1p t1n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim1b t1p t1n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim2a t2p t2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim2b t2p t2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim3a t3p t3n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim3b t3p t3n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim4a t4p t4n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtrim4b t4p t4n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* Tune and detune lines. Every varactor tap has its own 5.4 pF bypass and reaches its line
* through its own resistor. The varactors pump their taps at twice the carrier, and a tap
* joined straight to the line sees the line's feed and its other taps there, which differ
* between the inner and the end cores; with the resistor every tap sees the same load at 2f,
* and the array stays in phase at zero detune (about 5 deg of bowing at vtune 0 V without it).
* Every core has two detune taps (both on vdet1 for element 1) so that every tap carries
* the same varactor.

* tune line
Ltune12 tunel1 tunex12 0.9n
Rtune12 tunex12 tunel2 7
Ltune2m tunel2 tunex2m 0.45n
Rtune2m tunex2m vtune 3.5
Ltunem3 vtune tunexm3 0.45n
Rtunem3 tunexm3 tunel3 3.5
Ltune34 tunel3 tunex34 0.9n
Rtune34 tunex34 tunel4 7

* detune lines, each along the whole row
Ldet1s12 det1s1 det1x12 0.9n
Rdet1s12 det1x12 det1s2 7
Ldet1s2m det1s2 det1x2m 0.45n
Rdet1s2m det1x2m vdet1 3.5
Ldet1sm3 vdet1 det1xm3 0.45n
Rdet1sm3 det1xm3 det1s3 3.5
Ldet1s34 det1s3 det1x34 0.9n
Rdet1s34 det1x34 det1s4 7
Ldet4s12 det4s1 det4x12 0.9n
Rdet4s12 det4x12 det4s2 7
Ldet4s2m det4s2 det4x2m 0.45n
Rdet4s2m det4x2m vdet4 3.5
Ldet4sm3 vdet4 det4xm3 0.45n
Rdet4sm3 det4xm3 det4s3 3.5
Ldet4s34 det4s3 det4x34 0.9n
Rdet4s34 det4x34 det4s4 7

* tap resistors, line to core
xritune1 tunel1 tune1 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xritune2 tunel2 tune2 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xritune3 tunel3 tune3 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xritune4 tunel4 tune4 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xrideta1 det1s1 deta1 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xridetb1 det1s1 detb1 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xrideta2 det1s2 deta2 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xridetb2 det4s2 detb2 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xrideta3 det4s3 deta3 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xridetb3 det1s3 detb3 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xrideta4 det4s4 deta4 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1
xridetb4 det4s4 detb4 vss sky130_fd_pr__res_high_po W=1.41 L=1.41 mult=1 m=1

* tap bypasses, three 30 um MIMs each
xbytune1a tune1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune1b tune1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune1c tune1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune2a tune2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune2b tune2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune2c tune2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune3a tune3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune3b tune3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune3c tune3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune4a tune4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune4b tune4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbytune4c tune4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta1a deta1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta1b deta1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta1c deta1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb1a detb1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb1b detb1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb1c detb1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta2a deta2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta2b deta2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta2c deta2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb2a detb2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb2b detb2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb2c detb2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta3a deta3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta3b deta3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta3c deta3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb3a detb3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb3b detb3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb3c detb3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta4a deta4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta4b deta4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydeta4c deta4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb4a detb4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb4b detb4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xbydetb4c detb4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* supply decoupling, 90 pF of MIM beside the array
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50
.ends ebesync
