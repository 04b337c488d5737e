* powerup: supply and bias current ramped up from zero, then en raised after a wait, and en tied to the supply
.param t_en=7u test_on=0
.include benches/array_sources.inc

* The supply and ibias rise from zero over t_ramp (1 us, the alter lines below) in both runs. The tank
* noise comes 20 ns ahead of the en edge, as in startup, or at the ramp's end with en tied to the supply.
.param t_ramp=1u t_stop=8u kick_delay={t_en-20n}
Vtune vtunex 0 {vtune_band}
Vdet1 vdet1x 0 {vdetc}
Vdet4 vdet4x 0 {vdetc}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) v(xdut.nb) v(vssi) v(vdd) v(xdut.vg)
.save v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n)
.save v(xdut.x1.xcore.gp) v(xdut.x1.xcore.gn) v(xdut.x2.xcore.gp) v(xdut.x2.xcore.gn)
.save v(xdut.x3.xcore.gp) v(xdut.x3.xcore.gn) v(xdut.x4.xcore.gp) v(xdut.x4.xcore.gn)
.include benches/integration.inc
.tran 12p {t_stop} 0 12p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* en raised at t_en
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @ibias[pwl] = [ 0 0 1u 50u ]
run
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
let rail = v(xdut.nb) - v(vssi)
let tank1 = v(xdut.t1p) - v(xdut.t1n)
let tank2 = v(xdut.t2p) - v(xdut.t2n)
let tank3 = v(xdut.t3p) - v(xdut.t3n)
let tank4 = v(xdut.t4p) - v(xdut.t4n)
let gates = (v(xdut.x1.xcore.gp) + v(xdut.x1.xcore.gn) + v(xdut.x2.xcore.gp) + v(xdut.x2.xcore.gn) + v(xdut.x3.xcore.gp) + v(xdut.x3.xcore.gn) + v(xdut.x4.xcore.gp) + v(xdut.x4.xcore.gn)) / 8 - v(xdut.vg)
let supply_in = v(vdd) - v(vssi)
wrdata waves.txt d1 d2 d3 d4 rail tank1 tank2 tank3 tank4 gates supply_in

* en tied to the supply, for 3 us
alterparam kick_delay = 0.98u
alterparam t_stop = 3u
reset
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @ibias[pwl] = [ 0 0 1u 50u ]
alter @ven[pwl] = [ 0 0 1u $&supply ]
run
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
let rail = v(xdut.nb) - v(vssi)
let tank1 = v(xdut.t1p) - v(xdut.t1n)
let tank2 = v(xdut.t2p) - v(xdut.t2n)
let tank3 = v(xdut.t3p) - v(xdut.t3n)
let tank4 = v(xdut.t4p) - v(xdut.t4n)
let gates = (v(xdut.x1.xcore.gp) + v(xdut.x1.xcore.gn) + v(xdut.x2.xcore.gp) + v(xdut.x2.xcore.gn) + v(xdut.x3.xcore.gp) + v(xdut.x3.xcore.gn) + v(xdut.x4.xcore.gp) + v(xdut.x4.xcore.gn)) / 8 - v(xdut.vg)
let supply_in = v(vdd) - v(vssi)
wrdata waves_tied.txt d1 d2 d3 d4 rail tank1 tank2 tank3 tank4 gates supply_in
.endc
.end
