* seq_drive: sequencer in Icarus driving the test mux through three tester starts, reads checked at each sample
.include ../spice/seq_cosim.spice

.param level0=0.1 level1=0.2 level2=0.3 level3=0.05
.param t_reset=65n t_start1=125n t_start2=665n t_start3=1205n t_hold=100n

Vdd vdd 0 {vdd}

* tester clock, reset and start through 50 ohm, 200 ps edges
Vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0
+ {t_start1} 0 {t_start1+200p} {vdd} {t_start1+t_hold} {vdd} {t_start1+t_hold+200p} 0
+ {t_start2} 0 {t_start2+200p} {vdd} {t_start2+t_hold} {vdd} {t_start2+t_hold+200p} 0
+ {t_start3} 0 {t_start3+200p} {vdd} {t_start3+t_hold} {vdd} {t_start3+t_hold+200p} 0)
Rstart start_src start 50

* sample and done go to the tester, 100 fF each
Csample sample 0 100f
Cdone done 0 100f

xseq vdd 0 clk rst_n start sel0 sel1 mux_en sample done seq_cosim

* detector stand-ins: known levels behind the output filter, 1 kohm and 2 pF
V0 lv0 0 {level0}
V1 lv1 0 {level1}
V2 lv2 0 {level2}
V3 lv3 0 {level3}
R0 lv0 in0 1k
R1 lv1 in1 1k
R2 lv2 in2 1k
R3 lv3 in3 1k
C0 in0 0 2p
C1 in1 0 2p
C2 in2 0 2p
C3 in3 0 2p

xmux vdd 0 in0 in1 in2 in3 sel0 sel1 mux_en tp tmux

* tester channel
Ctp tp 0 5p
Rtp tp 0 1meg

.save v(vdd) v(tp) v(sample) v(done) v(start) v(sel0) v(sel1) v(mux_en)
.tran 0.1n 1750n 0 1n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let failed = 0

* the tester releases start only after done fell; done is low from reset before the first start
meas tran t_start_fall when v(start)=$&half fall=1
meas tran done_then find v(done) at=$&t_start_fall
if done_then > half
  echo "error: done high when start 1 fell"
  let failed = failed + 1
end
foreach n 2 3
  let nd = $n - 1
  meas tran t_done_fall when v(done)=$&half fall=$&nd
  meas tran t_start_fall when v(start)=$&half fall=$n
  if t_start_fall < t_done_fall
    echo "error: start $n fell before done"
    let failed = failed + 1
  end
end

* reads: tp in the middle of each sample pulse against the selected level. The mux moves on the
* clock edge that ends sample, so a read at sample's falling edge races the select lines.
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = 0.2
let levels[2] = 0.3
let reads = 0
let worst_pct = 0
let k = 0
foreach n 1 2 3 4 5 6 7 8 9
  let vtp = -1
  let pulse_start = -1
  let pulse_end = -1
  meas tran pulse_start when v(sample)=$&half rise=$n
  meas tran pulse_end when v(sample)=$&half fall=$n
  let pulse_middle = (pulse_start + pulse_end) / 2
  if pulse_start > 0 and pulse_end > pulse_start
    meas tran vtp find v(tp) at=$&pulse_middle
  end
  if vtp < 0
    echo "error: read $n missing"
    let failed = failed + 1
  else
    let channel = k - 3 * floor(k / 3)
    let err_pct = 100 * abs(vtp - levels[channel]) / levels[channel]
    echo "read $n channel $&channel tp $&vtp error_pct $&err_pct"
    if err_pct < 1
      let reads = reads + 1
    end
    if err_pct > worst_pct
      let worst_pct = err_pct
    end
  end
  let k = k + 1
end

* completed sequences
let done_count = 0
foreach n 1 2 3
  let t_rise = -1
  meas tran t_rise when v(done)=$&half rise=$n
  if t_rise > 0
    let done_count = done_count + 1
  end
end

* select lines against the rails while sample is high, leaving out its own edges, which share a
* clock edge with the select lines
let rail0 = half - abs(v(sel0) - half)
let rail1 = half - abs(v(sel1) - half)
let rail2 = half - abs(v(mux_en) - half)
let rail_err = 0
foreach n 1 2 3 4 5 6 7 8 9
  meas tran t_high when v(sample)=$&half rise=$n
  meas tran t_low when v(sample)=$&half fall=$n
  let from = t_high + 1n
  let to = t_low - 1n
  meas tran e0 max rail0 from=$&from to=$&to
  meas tran e1 max rail1 from=$&from to=$&to
  meas tran e2 max rail2 from=$&from to=$&to
  let rail_err = max(rail_err, max(e0, max(e1, e2)))
end

if failed > 0
  echo "seq_drive: $&failed errors"
  quit 1
end
echo "reads = $&reads"
echo "read_err_pct = $&worst_pct"
echo "seq_done = $&done_count"
echo "sel_rail_err_v = $&rail_err"
.endc
.end
