* pd_duty: limiter duty cycle, A-B quadrature and gate-to-signal skew of one detector port pair

.param vcm=0.9 fin=2.44g apk=0.45

* supply
Vsupply vddx 0 {vdd}
Rsupply vddx vdd 0.2
Cdecouple vdd 0 100p

* follower-like source, common to both ports; the start delay keeps the coupling caps centred
Vinp srcp_x 0 sin({vcm} {apk} {fin} 0.5n 0 0)
Vinn srcn_x 0 sin({vcm} {-apk} {fin} 0.5n 0 0)
Rinp srcp_x srcp 150
Rinn srcn_x srcn 150

* ports and their mixer, out loaded by the wire and the test mux into the tester pin
Xa vdd 0 srcp srcn lop lon 0 pd_port_a
Xb vdd 0 srcp srcn sigp sign 0 pd_port_b
Xm 0 lop lon sigp sign out pd_mix
Cwire out 0 30f
Rmux out pin 850
Cpin pin 0 5p
Rpin pin 0 1meg

.save v(vddx) v(lop) v(lon) v(sigp) v(sign) v(xa.lim_p) v(xa.lim_n) v(xb.lim_p) v(xb.lim_n)

.control
set num_threads=1
let worst_a = 50
let worst_b = 50
let worst_quad = 90
let worst_skew = 0

foreach level 0.9 1.2
  alterparam vcm=$level
  reset
  tran 1p 40n 0 1p
  linearize v(vddx) v(lop) v(lon) v(sigp) v(sign) v(xa.lim_p) v(xa.lim_n) v(xb.lim_p) v(xb.lim_n)

  * whole carrier cycles from 20 ns on
  let period = 1/2.44e9
  let window = (time ge 20n) * (time lt 20n + 40*period)
  let weight = mean(window)
  let supply = mean(v(vddx)*window)/weight
  let sig_mid = (vecmax(v(sigp)*window) + vecmin(v(sigp) + 10*(1 - window)))/2

  * duty: share of the window above the half level
  let duty_a = 100*mean((v(lop) gt supply/2)*window)/weight
  let duty_b = 100*mean((v(sigp) gt sig_mid)*window)/weight
  if abs(duty_a - 50) > abs(worst_a - 50)
    let worst_a = duty_a
  end
  if abs(duty_b - 50) > abs(worst_b - 50)
    let worst_b = duty_b
  end

  * phase lag of each differential wave at the carrier, in degrees
  let wc = 2*pi*2.44e9*time
  let lags = vector(4)
  let k = 0
  foreach wave v(lop)-v(lon) v(sigp)-v(sign) v(xa.lim_p)-v(xa.lim_n) v(xb.lim_p)-v(xb.lim_n)
    let wave_diff = $wave
    let in_phase = mean(wave_diff*cos(wc)*window)
    let quadrature = mean(wave_diff*sin(wc)*window)
    let lag = 180*atan(quadrature/in_phase)/pi
    if in_phase < 0
      let lag = lag + 180
    end
    let lags[k] = lag
    let k = k + 1
  end
  let quad = lags[0] - lags[1]
  let quad = quad - 360*floor(quad/360)
  let delay_a = lags[0] - lags[2]
  let delay_b = lags[1] - lags[3]
  let skew = (delay_a - delay_b - 360*floor((delay_a - delay_b + 180)/360))*period/360*1e12
  if abs(quad - 90) > abs(worst_quad - 90)
    let worst_quad = quad
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end
end

let duty_err = max(abs(worst_a - 50), abs(worst_b - 50))
echo duty_a_pct = $&worst_a
echo duty_b_pct = $&worst_b
echo duty_err_pct = $&duty_err
echo quad_deg = $&worst_quad
echo skew_ps = $&worst_skew
quit 0
.endc
.end
