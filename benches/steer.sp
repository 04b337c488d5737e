* steer: phase progression over a stair of outer detune levels on one sign, read with the varactor gates at their steady state
.param t_en=2n test_on=0
.include benches/array_sources.inc

* outer detune stair to 0.40 V on one sign (0.04 V steps to 0.25 V, then 0.05 V), outer elements opposite;
* side = -1 runs the other sign from DC
.param side=1
.param t_zero=250n t_plus1=450n t_plus2=650n t_plus3=850n t_plus4=1050n t_plus5=1250n t_plus6=1450n t_plus7=1650n t_plus8=1850n t_plus9=2050n
Vdet1 vdet1x 0 pwl(0 {vdetc} 250n {vdetc} 251n {vdetc+side*0.05} 450n {vdetc+side*0.05} 451n {vdetc+side*0.09} 650n {vdetc+side*0.09} 651n {vdetc+side*0.13} 850n {vdetc+side*0.13} 851n {vdetc+side*0.17} 1050n {vdetc+side*0.17} 1051n {vdetc+side*0.21} 1250n {vdetc+side*0.21} 1251n {vdetc+side*0.25} 1450n {vdetc+side*0.25} 1451n {vdetc+side*0.3} 1650n {vdetc+side*0.3} 1651n {vdetc+side*0.35} 1850n {vdetc+side*0.35} 1851n {vdetc+side*0.4} 2050n {vdetc+side*0.4})
Vdet4 vdet4x 0 pwl(0 {vdetc} 250n {vdetc} 251n {vdetc-side*0.05} 450n {vdetc-side*0.05} 451n {vdetc-side*0.09} 650n {vdetc-side*0.09} 651n {vdetc-side*0.13} 850n {vdetc-side*0.13} 851n {vdetc-side*0.17} 1050n {vdetc-side*0.17} 1051n {vdetc-side*0.21} 1250n {vdetc-side*0.21} 1251n {vdetc-side*0.25} 1450n {vdetc-side*0.25} 1451n {vdetc-side*0.3} 1650n {vdetc-side*0.3} 1651n {vdetc-side*0.35} 1850n {vdetc-side*0.35} 1851n {vdetc-side*0.4} 2050n {vdetc-side*0.4})
Vtune vtunex 0 {vtune_band}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vmuxen mux_en 0 0

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.include benches/integration.inc
.tran 12p 2050n 0 12p

* Gate settling. The varactor gates reach vg through 0.54 Mohm and would keep each level's charge for
* about 6 us. Each level's first 130 ns run with the eight gate resistor bodies cut to 3 kohm (43 ns), which
* brings the gates' mean to vg, their steady state. The drawn resistors are then put back for the last
* 70 ns, and the lock window reads the final 50 ns. The start-up to t_zero is treated alike.
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set gates = ( r.xdut.x1.xcore.xrgp.rbody r.xdut.x1.xcore.xrgn.rbody r.xdut.x2.xcore.xrgp.rbody r.xdut.x2.xcore.xrgn.rbody r.xdut.x3.xcore.xrgp.rbody r.xdut.x3.xcore.xrgn.rbody r.xdut.x4.xcore.xrgp.rbody r.xdut.x4.xcore.xrgn.rbody )
let rp1 = @r.xdut.x1.xcore.xrgp.rbody[resistance]
let rn1 = @r.xdut.x1.xcore.xrgn.rbody[resistance]
let rp2 = @r.xdut.x2.xcore.xrgp.rbody[resistance]
let rn2 = @r.xdut.x2.xcore.xrgn.rbody[resistance]
let rp3 = @r.xdut.x3.xcore.xrgp.rbody[resistance]
let rn3 = @r.xdut.x3.xcore.xrgn.rbody[resistance]
let rp4 = @r.xdut.x4.xcore.xrgp.rbody[resistance]
let rn4 = @r.xdut.x4.xcore.xrgn.rbody[resistance]
foreach gate $gates
  alter $gate resistance = 3000
end
stop when time = 180n
stop when time = 250n
stop when time = 380n
stop when time = 450n
stop when time = 580n
stop when time = 650n
stop when time = 780n
stop when time = 850n
stop when time = 980n
stop when time = 1050n
stop when time = 1180n
stop when time = 1250n
stop when time = 1380n
stop when time = 1450n
stop when time = 1580n
stop when time = 1650n
stop when time = 1780n
stop when time = 1850n
stop when time = 1980n
run
let want = 180n
let late = abs(time[length(time)-1] - want)
let pass = 1
repeat 10
  alter r.xdut.x1.xcore.xrgp.rbody resistance = $&rp1
  alter r.xdut.x1.xcore.xrgn.rbody resistance = $&rn1
  alter r.xdut.x2.xcore.xrgp.rbody resistance = $&rp2
  alter r.xdut.x2.xcore.xrgn.rbody resistance = $&rn2
  alter r.xdut.x3.xcore.xrgp.rbody resistance = $&rp3
  alter r.xdut.x3.xcore.xrgn.rbody resistance = $&rn3
  alter r.xdut.x4.xcore.xrgp.rbody resistance = $&rp4
  alter r.xdut.x4.xcore.xrgn.rbody resistance = $&rn4
  resume
  let want = want + 70n
  let miss = abs(time[length(time)-1] - want)
  if miss > late
    let late = miss
  end
  if pass < 10
    foreach gate $gates
      alter $gate resistance = 3000
    end
    resume
    let want = want + 130n
    let miss = abs(time[length(time)-1] - want)
    if miss > late
      let late = miss
    end
  end
  let pass = pass + 1
end
* how far the last gate switch landed from its time; band.py fails the run beyond 1 ps
let gate_switch_miss_ps = late * 1e12
print gate_switch_miss_ps
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
wrdata waves.txt d1 d2 d3 d4
.endc
.end
