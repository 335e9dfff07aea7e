* The logic's delay stands for clock to output of an sg13g2 flop and the sel
* mux. d_cosim, like the bridges, would otherwise add 1 ns.
.model trim_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_logic.vvp"] delay=300p
* in_low equals in_high, so that a slow input never reaches the logic as x.
.model trim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* inputs
* The controls that the bench drives enter at the bridge, which keeps 40
* transistors out of every time point of the macro bench. cmp comes from the
* comparator and has its own buffer.
xtrim_cmp trim_cmp_a cmp vdd 0 sg13g2_buf_1

atrim_in [clk rst_n start sel trim_cmp_a tester_en code_in4 code_in3 code_in2 code_in1 code_in0 load]
+ [trim_clk_d trim_rst_n_d trim_start_d trim_sel_d trim_cmp_d trim_en_d
+ trim_code_in4_d trim_code_in3_d trim_code_in2_d trim_code_in1_d trim_code_in0_d trim_load_d] trim_adc

* logic
* Ports follow the module's declaration, inputs first, and a vector enters MSB first.
atrim_logic [trim_clk_d trim_rst_n_d trim_start_d trim_sel_d trim_cmp_d trim_en_d
+ trim_code_in4_d trim_code_in3_d trim_code_in2_d trim_code_in1_d trim_code_in0_d trim_load_d]
+ [trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d trim_done_d trim_pass_d trim_run_d] trim_logic_vvp

* outputs
* done and pass are observed by the bench at the bridge
atrim_out [trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d trim_done_d trim_pass_d trim_run_d]
+ [trim_code4_a trim_code3_a trim_code2_a trim_code1_a trim_code0_a done_a pass_a trim_run_a] trim_dac

xtrim_code4 code4 trim_code4_a vdd 0 sg13g2_buf_2
xtrim_code3 code3 trim_code3_a vdd 0 sg13g2_buf_2
xtrim_code2 code2 trim_code2_a vdd 0 sg13g2_buf_2
xtrim_code1 code1 trim_code1_a vdd 0 sg13g2_buf_2
xtrim_code0 code0 trim_code0_a vdd 0 sg13g2_buf_2
xtrim_run en trim_run_a vdd 0 sg13g2_buf_2

* wire estimates
cw_code4 code4 0 10f
cw_code3 code3 0 10f
cw_code2 code2 0 10f
cw_code1 code1 0 10f
cw_code0 code0 0 10f
cw_run en 0 10f
