* sequencer in d_cosim between the bench's logic sources and the channel's switch controls
.include build/rtl/ishex_seq_model.spice
aseqin [test_en rst_n clk] [d_test_en d_rst_n d_clk] seq_in
aseq [d_test_en d_rst_n d_clk] [d_tp d_fs d_sh d_el d_state1 d_state0] ishex_seq_cosim
aseqout [d_tp d_fs d_sh d_el d_state1 d_state0] [tp fs sh el state1 state0] seq_out

* equal thresholds: a band between them makes the bridge pass X, which Verilog counts as an edge
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)

* 100 kHz clock with 1 ns edges
vclk clk 0 pulse(0 {vdd} 5u 1n 1n 5u 10u)
