* mux_settle: tp settling to 0.22% after a select step between detector levels of 0.1 and 0.3 V
.param level_low=0.1 level_high=0.3 t_up=20n t_down=320n t_end=620n band=0.0022

Vdd vdd 0 {vdd}

* detector outputs: the mixer's level behind its filter, 1 kohm of res_high_po and 2 pF of MIM
Vpd0 pd0 0 {level_low}
Vpd1 pd1 0 {level_high}
Vpd2 pd2 0 0.2
XRf0 pd0 in0 0 sky130_fd_pr__res_high_po W=1.41 L=3.15
XRf1 pd1 in1 0 sky130_fd_pr__res_high_po W=1.41 L=3.15
XRf2 pd2 in2 0 sky130_fd_pr__res_high_po W=1.41 L=3.15
XCf0 in0 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCf1 in1 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCf2 in2 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* select and enable from the sequencer's output buffers
Vsel0 sel0_src 0 pwl(0 0 {t_up} 0 {t_up+200p} {vdd} {t_down} {vdd} {t_down+200p} 0)
Vsel1 sel1_src 0 0
Ven en_src 0 {vdd}
xbuf_sel0 sel0_src 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbuf_sel1 sel1_src 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 vdd vdd mux_en sky130_fd_sc_hd__buf_2

xmux vdd 0 in0 in1 in2 0 sel0 sel1 mux_en tp tmux

* tester channel
Ctp tp 0 5p
Rtp tp 0 1meg

.save v(vdd) v(tp) v(sel0)
.tran 0.05n {t_end} 0 0.1n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let step = 0.3 - 0.1
let tolerance = 0.0022 * step
let worst = 0

* rising step, then falling step; each settles against its value at the end of its window
foreach n 1 2
  let t_select = -1
  let final = -1
  if $n = 1
    let window_end = 318n
    meas tran t_select when v(sel0)=$&half rise=1
  else
    let window_end = 618n
    meas tran t_select when v(sel0)=$&half fall=1
  end
  meas tran final find v(tp) at=$&window_end
  if t_select < 0 or final < 0
    echo "error: step $n not measured"
    quit 1
  end
  let in_window = (time gt t_select) * (time lt window_end)
  let outside = (abs(v(tp) - final) gt tolerance) * in_window
  let t_last = vecmax(outside * time)
  let settle_ns = (t_last - t_select) / 1n
  echo "step $n final $&final settle_ns $&settle_ns"
  if settle_ns > worst
    let worst = settle_ns
  end
  if t_last > window_end - 20n
    echo "error: tp not settled within the window"
    quit 1
  end
end

echo "t_settle_ns = $&worst"
.endc
.end
