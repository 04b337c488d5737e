* Test sequencer in Icarus through d_cosim, with kit buffers on its outputs
* The buffers are sky130_fd_sc_hd cells. signoff supplies their transistor netlists from the kit and
* drops any copy that a deck includes, so none is included here.

.subckt seq_cosim vdd vss clk rst_n start sel0 sel1 mux_en sample done

* input thresholds at 0.3 and 0.7 vdd
Ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss)] [dclk drst_n dstart] seq_in
.model seq_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* build/seq.vvp holds seq_cosim, the one-vector wrapper of seq
Aseq [dclk drst_n dstart] [dsel0 dsel1 dmux_en dsample ddone] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=100p

* outputs at vdd with 100 ps edges
Aout [dsel0 dsel1 dmux_en dsample ddone] [asel0 asel1 amux_en asample adone] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
xbuf_sel0 asel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbuf_sel1 asel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf_mux_en amux_en vss vss vdd vdd mux_en sky130_fd_sc_hd__buf_2
xbuf_sample asample vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_done adone vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.ends seq_cosim
