* vco_tune: one element's free-running frequency over common tune and detune, amplitude, current pushing
.include spice/ind_diff.spice

.param ksplit=0.2
.param vdetc='vdd-1.18'
.param ibias_dc=50u
.param t_en=2n kick_rms=1u t_kick=12n

* tune and detune stair: level 1 also carries start-up, later levels settle 25 ns
.param t1=60n t2=100n t3=140n t4=180n t5=220n tr=1n

* supply through the package, decoupled on chip
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd 1n
Xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* bias current from the tester
Ibias vdd ibias {ibias_dc}
Rbias vdd ibias 1meg
Cbias vdd ibias 1p

* enable through 50 ohm with 200 ps edges
Ven enx 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
Ren enx en 50

* common tune and detune lines from DAC buffers
Vtune vtunex 0 pwl(0 0.9 {t1} 0.9 {t1+tr} 0 {t2} 0 {t2+tr} 1.8 {t3} 1.8 {t3+tr} 0.9)
Rtune vtunex vtune 100
Ctune vtune 0 10p
Vdet vdetx 0 pwl(0 {vdetc} {t3} {vdetc} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
Rdet vdetx vdet 100
Cdet vdet 0 10p

* the element
xbias vdd 0 ibias en nb nb2 enb vgx bias

* The varactor gate bias comes from a second bias cell on a fixed 50 uA, so that the pushing run
* moves the tail current alone and not the shared gate bias as well.
Ivg vdd ibvg 50u
Rvg vdd ibvg 1meg
xbiasvg vdd 0 ibvg en nbvg nb2vg enbvg vg bias
xcore vdd 0 tp tn vtune vdet vdet nb enb lp ln rp rn vg vco_core
xind tp tn vdd ind_diff
xbuf vdd 0 tp tn outp outn nb2 vco_buf

* follower loads: output pin and two detector ports
Cop outp 0 100f
Con outn 0 100f
Cpdp outp 0 80f
Cpdn outn 0 80f

* Seeded tank noise through the start-up, so the oscillator grows from about 1 uA rms
* rather than from an initial condition. The random steps are rounded and start 5 ps
* off the ns grid: a step that lands on the enable edge stalls the time step.
Vnoise nk 0 dc 0 trrandom(2 20p 5p 1 0)
Rnoise nk nkf 1k
Cnoise nkf 0 5f
Vkick kg 0 pwl(0 1 {t_kick} 1 {t_kick+1n} 0)
Bkick tn tp I={kick_rms}*v(nkf)*v(kg)

.save v(tp) v(tn)
.tran 4p {t5} 0 4p

.control
set num_threads=1
let failed = 0

* frequency over the last 15 ns of each level, from 30 whole periods
run
let vd = v(tp) - v(tn)
let fghz = vector(5)
let level = 0
foreach tend 60e-9 100e-9 140e-9 180e-9 220e-9
  let ta = -1
  let tb = -1
  let te = $tend
  let ts = te - 15e-9
  meas tran ta when vd=0 rise=1 from=$&ts to=$&te
  meas tran tb when vd=0 rise=31 from=$&ts to=$&te
  if ta < 0 or tb < 0
    echo "error: no oscillation in the level ending at $tend s"
    let failed = 1
  else
    let fghz[level] = 30 / (tb - ta) / 1e9
  end
  let level = level + 1
end

let vmax = -1
let vmin = 1
meas tran vmax max vd from=45e-9 to=60e-9
meas tran vmin min vd from=45e-9 to=60e-9
if vmax < 0 or vmin > 0
  let failed = 1
end
let amp = (vmax - vmin) / 2
if failed > 0
  quit 1
end

* keep the figures in shell variables, because the second run opens a new plot
let reach_lo = 100 * (fghz[0] - fghz[3]) / fghz[0]
let reach_hi = 100 * (fghz[4] - fghz[0]) / fghz[0]
let f09 = fghz[0]
let f0 = fghz[1]
let f18 = fghz[2]
let fdet0 = fghz[3]
let fdetvdd = fghz[4]
set f09 = $&f09
set f0 = $&f0
set f18 = $&f18
set fdet0 = $&fdet0
set fdetvdd = $&fdetvdd
set reach_lo = $&reach_lo
set reach_hi = $&reach_hi
set amp = $&amp

* pushing: the first level again with the bias current raised by 5 %
alterparam ibias_dc=52.5u
reset
tran 4p 60n 0 4p
let vd = v(tp) - v(tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 from=45e-9 to=60e-9
meas tran tb when vd=0 rise=31 from=45e-9 to=60e-9
if ta < 0 or tb < 0
  echo "error: no oscillation in the pushing run"
  let failed = 1
end
let fpush = 30 / (tb - ta) / 1e9

if failed > 0
  quit 1
end
let dfdi = ((fpush - $f09) / $f09) / 0.05
echo "f_vt0_ghz = $f0"
echo "f_vt09_ghz = $f09"
echo "f_vt18_ghz = $f18"
echo "f_det0_ghz = $fdet0"
echo "f_detvdd_ghz = $fdetvdd"
echo "reach_lo_pct = $reach_lo"
echo "reach_hi_pct = $reach_hi"
echo "amp_vpk = $amp"
echo "dfdi = $&dfdi"
.endc
.end
