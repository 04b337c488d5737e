* Ebesync top: four coupled elements, bias, detectors, test mux, supply decoupling
.include element.spice
.include ind_diff.spice

* share of the inner elements' detune varactor on the near line is (1+ksplit)/2
.param ksplit=-0.1

.subckt ebesync vdd vss ibias en vtune vdet1 vdet4 out1p out1n out2p out2n out3p out3n out4p out4n
+ tp sel0 sel1 mux_en test_en
xbias vdd vss ibias en nb nb2 ent bias

* elements: outer ones 1:0 and 0:1, inner ones split; the cores hold the coupling halves
x1 vdd vss vtune vdet1 vdet1 nb nb2 ent end1p end1n c12p c12n out1p out1n lo1p lo1n sig1p sig1n t1p t1n test_en element
x2 vdd vss vtune vdet1 vdet4 nb nb2 ent c12p c12n c23p c23n out2p out2n lo2p lo2n sig2p sig2n t2p t2n test_en element
x3 vdd vss vtune vdet4 vdet1 nb nb2 ent c23p c23n c34p c34n out3p out3n lo3p lo3n sig3p sig3n t3p t3n test_en element
x4 vdd vss vtune vdet4 vdet4 nb nb2 ent c34p c34n end4p end4n out4p out4n lo4p lo4n sig4p sig4n t4p t4n test_en element

* detectors: B port of element i against A port of element i+1
xpd12 vss lo2p lo2n sig1p sig1n pd12 pd_mix
xpd23 vss lo3p lo3n sig2p sig2n pd23 pd_mix
xpd34 vss lo4p lo4n sig3p sig3n pd34 pd_mix

* spare ports (element 1's A, element 4's B) see a mixer's load
xpdx vss lo1p lo1n sig4p sig4n pdx pd_mix
Cwpdx pdx vss 30f

* test mux; its fourth channel reads vss
xmux vdd vss pd12 pd23 pd34 vss sel0 sel1 mux_en tp tmux

* wire load estimates: detector outputs run about 300 um to the mux
Cw12 pd12 vss 30f
Cw23 pd23 vss 30f
Cw34 pd34 vss 30f
Cwtp tp vss 40f

* Cross capacitors from p of one tank to n of the next add a lagging part to each link,
* which cancels the leading coupling phase the cores show (about 45 degrees) and so keeps
* the steps equal. Each end element carries the same capacitor across its own tank.
xcx12a t1p t2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcx12b t1n t2p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcx23a t2p t3n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcx23b t2n t3p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcx34a t3p t4n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcx34b t3n t4p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcxe1 t1p t1n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcxe4 t4p t4n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* Tune and detune lines bypassed to the on-chip ground. Otherwise their only AC return is
* the board through the package, and the ground bounce at twice the carrier pumps every
* varactor alike, pinning the elements together and breaking lock near 25 degrees.
xbyt vtune vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11
xby1 vdet1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11
xby4 vdet4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=11

* supply decoupling, 90 pF of MIM beside the array
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50
.ends ebesync
