* Column logic in the benches: hosramp_cosim in d_cosim, behind kit standard cells on vddl.
* The calling deck defines the cosimulation model, for example
*   .model hosramp_logic_model d_cosim simulation="ivlng" delay=100p
*   + sim_args=["$ROOT/build/rtl/hosramp_w256.vvp"]
* d_cosim takes each vector's nodes from its most significant bit down.
* The kit cells are inverters, half the transistors of buffers, and ~ on the digital nodes
* restores the polarity. Each cell costs CPU at every time point.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt hosramp_logic vddl vss clk rst_n start range_sel cmp az_l azb_l ramp_rst_l ramp_en_l rng_l
+ tx_win code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid

* input cells
Xin_clk clk_b clk vddl vss sg13g2_inv_1
Xin_rst rst_n_b rst_n vddl vss sg13g2_inv_1
Xin_start start_b start vddl vss sg13g2_inv_1
Xin_range range_b range_sel vddl vss sg13g2_inv_1
Xin_cmp cmp_b cmp vddl vss sg13g2_inv_1

* bridges and the logic
Ain [clk_b rst_n_b start_b range_b cmp_b] [clk_n rst_n_n start_n range_n cmp_n] logic_in
Alogic [~clk_n ~rst_n_n ~start_n ~range_n ~cmp_n]
+ [az_d azb_d ramp_rst_d ramp_en_d rng_d tx_win_d
+ code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ hosramp_logic_model
Aout [~az_d ~azb_d ~ramp_rst_d ~ramp_en_d ~rng_d ~tx_win_d]
+ [az_a azb_a ramp_rst_a ramp_en_a rng_a tx_win_a] logic_out

* The code and valid are read by the measurement alone, so they leave through bridges with no cell.
Acode [code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_out

.model logic_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

* level shifter drivers, each into one ls_up input
Xout_az az_l az_a vddl vss sg13g2_inv_2
Xout_azb azb_l azb_a vddl vss sg13g2_inv_2
Xout_rst ramp_rst_l ramp_rst_a vddl vss sg13g2_inv_2
Xout_en ramp_en_l ramp_en_a vddl vss sg13g2_inv_2
Xout_rng rng_l rng_a vddl vss sg13g2_inv_2

* transfer gate of the bench pixel
Xout_tx tx_win tx_win_a vddl vss sg13g2_inv_2

.ends hosramp_logic
