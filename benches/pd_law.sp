* pd_law: detector level against the phase between two elements, and the phase read back from V/V0

.param phase=0 vcm=0.9 fin=2.44g apk=0.45

* supply
Vsupply vddx 0 {vdd}
Rsupply vddx vdd 0.2
Cdecouple vdd 0 100p

* element 1 and element 2 followers, element 2 lagging by phase
* The lag is a start delay so that both sources start from vcm: a phase term would
* charge the coupling capacitors to an offset that decays over microseconds.
.param start=0.5n
Vin1p src1p_x 0 sin({vcm} {apk} {fin} {start} 0 0)
Vin1n src1n_x 0 sin({vcm} {-apk} {fin} {start} 0 0)
Vin2p src2p_x 0 sin({vcm} {apk} {fin} {start + phase/(360*fin)} 0 0)
Vin2n src2n_x 0 sin({vcm} {-apk} {fin} {start + phase/(360*fin)} 0 0)
Rin1p src1p_x src1p 150
Rin1n src1n_x src1n 150
Rin2p src2p_x src2p 150
Rin2n src2n_x src2n 150

* PD12: B port of element 1, A port of element 2
Xb1 vdd 0 src1p src1n sigp sign 0 pd_port_b
Xa2 vdd 0 src2p src2n lop lon 0 pd_port_a
Xm 0 lop lon sigp sign out pd_mix

* wire, test mux and tester pin
Cwire out 0 30f
Rmux out pin 850
Cpin pin 0 5p
Rpin pin 0 1meg

.save v(out)

.control
set num_threads=1
* average over 40 whole carrier cycles ending at 100 ns
let period = 1/2.44e9
let tend = 100n
let tavg = tend - 40*period
let failures = 0
let levels = vector(7)
let phases = vector(7)
let index = 0

foreach angle 0 20 30 40 -20 -30 -40
  alterparam phase=$angle
  reset
  tran 2p 100n 0 2p
  linearize v(out)
  let window = (time ge tavg)
  let level = mean(v(out)*window)/mean(window)
  if level <= 0
    let failures = failures + 1
  end
  let levels[index] = level
  let phases[index] = $angle
  let index = index + 1
end

if failures > 0
  echo pd_law: $&failures level measurements failed
  quit 1
end

let v0 = levels[0]
let read = 90*(1 - levels/v0)
let error = read - phases
let worst = vecmax(abs(error))
let v20 = levels[1]
let v30 = levels[2]
let v40 = levels[3]
let e20 = error[1]
let e30 = error[2]
let e40 = error[3]
let em20 = error[4]
let em30 = error[5]
let em40 = error[6]
echo v0_v = $&v0
echo v20_v = $&v20
echo v30_v = $&v30
echo v40_v = $&v40
echo err20_deg = $&e20
echo err30_deg = $&e30
echo err40_deg = $&e40
echo err_minus20_deg = $&em20
echo err_minus30_deg = $&em30
echo err_minus40_deg = $&em40
echo err_deg = $&worst
quit 0
.endc
.end
