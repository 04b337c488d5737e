* pd_duty: limiter duty cycle, A-B quadrature and gate-to-signal skew of one detector port pair

.param vcm=0.9 fin=2.44g apk=0.45

* supply
Vsupply vddx 0 {vdd}
Rsupply vddx vdd 0.2
Cdecouple vdd 0 100p

* follower-like source, common to both ports
Vinp srcp_x 0 sin({vcm} {apk} {fin})
Vinn srcn_x 0 sin({vcm} {-apk} {fin})
Rinp srcp_x srcp 150
Rinn srcn_x srcn 150

* ports and their mixer, out loaded by the wire and the test mux into the tester pin
Xa vdd 0 srcp srcn lop lon pd_port_a
Xb vdd 0 srcp srcn sigp sign pd_port_b
Xm 0 lop lon sigp sign out pd_mix
Cwire out 0 30f
Rmux out pin 850
Cpin pin 0 5p
Rpin pin 0 1meg

.save v(vddx) v(lop) v(lon) v(sigp) v(sign) v(xa.lim_p) v(xa.lim_n) v(xb.lim_p) v(xb.lim_n)

.control
set num_threads=1
let period = 1/2.44e9
let tstart = 20n
let ncycles = 10
let worst_a = 50
let worst_b = 50
let worst_quad = 90
let worst_quad_in = 90
let worst_skew = 0
let failures = 0

foreach level 0.9 1.2
  alterparam vcm=$level
  reset
  tran 1p 40n 0 2p

  meas tran supply avg v(vddx) from=tstart
  let vhalf = supply/2
  meas tran sig_hi max v(sigp) from=tstart
  meas tran sig_lo min v(sigp) from=tstart
  let ea = v(lop) - vhalf
  let eb = v(sigp) - (sig_hi + sig_lo)/2
  let qa = v(lop) - v(lon)
  let qb = v(sigp) - v(sign)
  let la = v(xa.lim_p) - v(xa.lim_n)
  let lb = v(xb.lim_p) - v(xb.lim_n)

  * duty over whole cycles from interpolated crossings
  foreach wave ea eb
    let high_time = 0
    let tr = -1
    meas tran tr when $wave=0 rise=1 td=tstart
    let first_rise = tr
    let k = 1
    while k <= ncycles
      let tr = -1
      let tf = -1
      meas tran tr when $wave=0 rise=$&k td=tstart
      meas tran tf when $wave=0 fall=$&k td=first_rise
      if tr < 0 or tf < 0
        let failures = failures + 1
      end
      let high_time = high_time + tf - tr
      let k = k + 1
    end
    let tr = -1
    meas tran tr when $wave=0 rise=$&k td=tstart
    if tr < 0
      let failures = failures + 1
    end
    let duty = 100*high_time/(tr - first_rise)
    echo level $level $wave duty $&duty
    if '$wave' eq 'ea'
      if abs(duty - 50) > abs(worst_a - 50)
        let worst_a = duty
      end
    else
      if abs(duty - 50) > abs(worst_b - 50)
        let worst_b = duty
      end
    end
  end

  * phase of each wave against the limiter inputs
  let t_la = -1
  let t_lb = -1
  let t_qa = -1
  let t_qb = -1
  meas tran t_la when la=0 rise=1 td=tstart
  meas tran t_qa when qa=0 rise=1 td=t_la
  meas tran t_lb when lb=0 rise=1 td=tstart
  meas tran t_qb when qb=0 rise=1 td=t_lb
  if t_la < 0 or t_lb < 0 or t_qa < 0 or t_qb < 0
    let failures = failures + 1
  end
  let delay_a = t_qa - t_la
  let delay_b = t_qb - t_lb
  let skew = (delay_a - delay_b)*1e12
  let quad_in = (t_la - t_lb)/period
  let quad_in = 360*(quad_in - floor(quad_in))
  let quad = (t_qa - t_qb)/period
  let quad = 360*(quad - floor(quad))
  echo level $level delay_a $&delay_a delay_b $&delay_b skew_ps $&skew quad_in $&quad_in quad $&quad
  if abs(quad - 90) > abs(worst_quad - 90)
    let worst_quad = quad
  end
  if abs(quad_in - 90) > abs(worst_quad_in - 90)
    let worst_quad_in = quad_in
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end
end

if failures > 0
  echo pd_duty: $&failures measurements failed
  quit 1
end
let duty_err = max(abs(worst_a - 50), abs(worst_b - 50))
echo duty_a_pct = $&worst_a
echo duty_b_pct = $&worst_b
echo duty_err_pct = $&duty_err
echo quad_deg = $&worst_quad
echo quad_in_deg = $&worst_quad_in
echo skew_ps = $&worst_skew
quit 0
.endc
.end
