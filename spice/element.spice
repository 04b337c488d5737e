* one array element: core, tank inductor, followers, one A and one B detector port
.subckt element vdd vss vtune vda vdb nb nb2 en vg lp ln rp rn outp outn lop lon sigp sign tp tn test_en
xcore vdd vss tp tn vtune vda vdb nb en lp ln rp rn vg vco_core
xind tp tn vdd ind_diff
xbuf vdd vss tp tn outp outn nb2 vco_buf
xporta vport vss outp outn lop lon hold pd_port_a
xportb vport vss outp outn sigp sign hold pd_port_b
xtest vdd vss en test_en vport lop lon sigp sign hold test_switch

* wire load estimates
* tank: two 150 um runs on top metal to the inductor ports; outputs: 100 um to the ports
Cwtp tp vss 12f
Cwtn tn vss 12f
Cwop outp vss 8f
Cwon outn vss 8f
Cwla lop vss 4f
Cwlb lon vss 4f
Cwsa sigp vss 4f
Cwsb sign vss 4f
.ends element
