* diam_ctrl as RTL through d_cosim
* Pins: clk rst_n gain2 gain1 gain0 tm in, sel0..sel4 tmode pre out. The bridges switch at
* vdd/2 and drive the blocks' gates with 2 ns edges, about what a small standard cell gives.
.model ctrl_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/diam_ctrl_cosim.vvp"]

Actrl_in [clk rst_n gain2 gain1 gain0 tm] [d_clk d_rst_n d_gain2 d_gain1 d_gain0 d_tm] ctrl_in
Actrl [d_clk d_rst_n d_gain2 d_gain1 d_gain0 d_tm] [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tmode d_pre] ctrl_rtl
Actrl_out [d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_tmode d_pre] [sel4 sel3 sel2 sel1 sel0 tmode pre] ctrl_out
