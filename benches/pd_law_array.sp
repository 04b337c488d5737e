* pd_law_array: the detector law with the inputs that the array gives it in a steered state
* As pd_law, with three departures measured on the array at tt (steady runs at 0 and +-0.07 V of outer
* detune, schematic): the carrier is 2.40 GHz, every follower output carries a common-mode second harmonic
* of about 0.04 V peak that is at its positive peak at the fundamental's zero crossings (cos 2wt), and the
* two elements of a pair differ in amplitude once steered (0.23 V a side at zero detune, 0.21 to 0.25 V
* steered, so the outer pair differs by about 10%). V0 is taken with equal amplitudes, as the production test
* takes it at zero detune; every other angle has element 1 at apk1.

.param phase=0 vcm=0.9 fin=2.40g apk=0.23 apk1=0.23 a2=0.04

* supply
Vsupply vddx 0 {vdd}
Rsupply vddx vdd 0.2
Cdecouple vdd 0 100p

* element 1 and element 2 followers, element 2 lagging by phase; the lag is a start delay (see pd_law)
* The second harmonic starts an eighth of a carrier period early, so it is cos(2wt) on each fundamental.
.param start=0.5n
Vin1p src1p_x 0 sin({vcm} {apk1} {fin} {start} 0 0)
Vin1n src1n_x 0 sin({vcm} {-apk1} {fin} {start} 0 0)
Vin2p src2p_x 0 sin({vcm} {apk} {fin} {start + phase/(360*fin)} 0 0)
Vin2n src2n_x 0 sin({vcm} {-apk} {fin} {start + phase/(360*fin)} 0 0)
Vh1p src1p_h src1p_x sin(0 {a2} {2*fin} {start - 1/(8*fin)} 0 0)
Vh1n src1n_h src1n_x sin(0 {a2} {2*fin} {start - 1/(8*fin)} 0 0)
Vh2p src2p_h src2p_x sin(0 {a2} {2*fin} {start + phase/(360*fin) - 1/(8*fin)} 0 0)
Vh2n src2n_h src2n_x sin(0 {a2} {2*fin} {start + phase/(360*fin) - 1/(8*fin)} 0 0)
Rin1p src1p_h src1p 150
Rin1n src1n_h src1n 150
Rin2p src2p_h src2p 150
Rin2n src2n_h src2n 150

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
let period = 1/2.40e9
let tend = 100n
let tavg = tend - 40*period
let failures = 0
let levels = vector(7)
let phases = vector(7)
let index = 0
* vectors made before the first analysis live in the const plot and outlast each run's plot
let v0 = vector(2)

* equal amplitudes at zero phase: V0
alterparam apk1=0.23
alterparam phase=0
reset
tran 2p 100n 0 2p
linearize v(out)
let window = (time ge tavg)
let v0[0] = mean(v(out)*window)/mean(window)
if v0[0] <= 0
  let failures = failures + 1
end

* element 1 at 10% less amplitude, as the outer pair once steered
foreach angle 0 20 30 40 -20 -30 -40
  alterparam apk1=0.207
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
  echo pd_law_array: $&failures level measurements failed
  quit 1
end

let read = 90*(1 - levels/v0[0])
let error = read - phases
let e0 = error[0]
let e20 = error[1]
let e30 = error[2]
let e40 = error[3]
let em20 = error[4]
let em30 = error[5]
let em40 = error[6]
let worst = vecmax(abs(error))
let v0_v = v0[0]
echo v0_v = $&v0_v
echo err0_deg = $&e0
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
