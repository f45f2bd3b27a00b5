.subckt cal_fsm_cosim clk rst_n fire code0_i code1_i code2_i code3_i rep_go_i clear_i div_en_i ready_i cal_fail_i vdd vss
* INPUT BRIDGES
* Every bridge and the logic get 100 ps, because the 1 ns defaults would move the trial code
* into the strobe window and hide the timing the macro really has.
ain [%vd(clk vss) %vd(rst_n vss) %vd(fire vss)] [clk_d rst_n_d fire_d] cal_fsm_in
.model cal_fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* LOGIC
* The Icarus shim takes the top module's ports in declaration order and a vector MSB first,
* so the single output vector lists code[3] first. The image is built from rtl/cal_fsm.sv.
afsm [clk_d rst_n_d fire_d] [code3_d code2_d code1_d code0_d rep_go_d clear_d div_en_d ready_d cal_fail_d] cal_fsm_logic
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/fsm/cal_fsm.vvp"] delay=100p

* OUTPUT BRIDGES
aout [code0_d code1_d code2_d code3_d rep_go_d clear_d div_en_d ready_d cal_fail_d]
+ [%vd(code0_i vss) %vd(code1_i vss) %vd(code2_i vss) %vd(code3_i vss) %vd(rep_go_i vss)
+ %vd(clear_i vss) %vd(div_en_i vss) %vd(ready_i vss) %vd(cal_fail_i vss)] cal_fsm_out
.model cal_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends
