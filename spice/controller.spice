.subckt controller_io VDD18 VSS CLK POR_N EN CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0 PH_CATH
+ PH_ANOD COMP CUT_CATH CUT_ANOD CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_A3 SEL_A2
+ SEL_A1 SEL_A0 SEL_B3 SEL_B2 SEL_B1 SEL_B0 SEL_C3 SEL_C2 SEL_C1 SEL_C0 S_CATH S_CAL F_ON M_ON
+ ANOD M_CAL HALF INT_RST BIAS_ON CAL_ON

* INPUT BUFFERS
* The clock goes to its bridge without a buffer cell. Each of a run's 1,800 clock edges
* through a transistor buffer costs about 30 time points of the whole channel.
Rin_clk CLK clk_buf 10
CW_clk_in clk_buf VSS 5f
xin_por_n POR_N VSS VSS VDD18 VDD18 por_n_buf sky130_fd_sc_hd__buf_1
xin_en EN VSS VSS VDD18 VDD18 en_buf sky130_fd_sc_hd__buf_1
xin_code3 CODE3 VSS VSS VDD18 VDD18 code3_buf sky130_fd_sc_hd__buf_1
xin_code2 CODE2 VSS VSS VDD18 VDD18 code2_buf sky130_fd_sc_hd__buf_1
xin_code1 CODE1 VSS VSS VDD18 VDD18 code1_buf sky130_fd_sc_hd__buf_1
xin_code0 CODE0 VSS VSS VDD18 VDD18 code0_buf sky130_fd_sc_hd__buf_1
xin_range1 RANGE1 VSS VSS VDD18 VDD18 range1_buf sky130_fd_sc_hd__buf_1
xin_range0 RANGE0 VSS VSS VDD18 VDD18 range0_buf sky130_fd_sc_hd__buf_1
xin_ph_cath PH_CATH VSS VSS VDD18 VDD18 ph_cath_buf sky130_fd_sc_hd__buf_1
xin_ph_anod PH_ANOD VSS VSS VDD18 VDD18 ph_anod_buf sky130_fd_sc_hd__buf_1
xin_comp COMP VSS VSS VDD18 VDD18 comp_buf sky130_fd_sc_hd__buf_1
xin_cut_cath CUT_CATH VSS VSS VDD18 VDD18 cut_cath_buf sky130_fd_sc_hd__buf_1
xin_cut_anod CUT_ANOD VSS VSS VDD18 VDD18 cut_anod_buf sky130_fd_sc_hd__buf_1

* BRIDGES AND CONTROLLER
* One threshold at mid-supply, so a slow edge never reaches Icarus as x (0-x-1 would be
* two clock edges).
.model controller_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model controller_out dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
.model controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]
ain [clk_buf por_n_buf en_buf code3_buf code2_buf code1_buf code0_buf range1_buf range0_buf
+ ph_cath_buf ph_anod_buf comp_buf cut_cath_buf cut_anod_buf]
+ [clk_d por_n_d en_d code3_d code2_d code1_d code0_d range1_d range0_d ph_cath_d ph_anod_d
+ comp_d cut_cath_d cut_anod_d] controller_in
acore [clk_d por_n_d en_d code3_d code2_d code1_d code0_d range1_d range0_d ph_cath_d
+ ph_anod_d comp_d cut_cath_d cut_anod_d]
+ [cal_done_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q sel_a3_q sel_a2_q sel_a1_q
+ sel_a0_q sel_b3_q sel_b2_q sel_b1_q sel_b0_q sel_c3_q sel_c2_q sel_c1_q sel_c0_q s_cath_q
+ s_cal_q f_on_q m_on_q anod_q m_cal_q half_q int_rst_q bias_on_q cal_on_q] controller_rtl
aout [cal_done_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q sel_a3_q sel_a2_q sel_a1_q
+ sel_a0_q sel_b3_q sel_b2_q sel_b1_q sel_b0_q sel_c3_q sel_c2_q sel_c1_q sel_c0_q s_cath_q
+ s_cal_q f_on_q m_on_q anod_q m_cal_q half_q int_rst_q bias_on_q cal_on_q]
+ [cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a sel_a3_a sel_a2_a sel_a1_a
+ sel_a0_a sel_b3_a sel_b2_a sel_b1_a sel_b0_a sel_c3_a sel_c2_a sel_c1_a sel_c0_a s_cath_a
+ s_cal_a f_on_a m_on_a anod_a m_cal_a half_a int_rst_a bias_on_a cal_on_a] controller_out

* OUTPUT BUFFERS
xout_cal_done cal_done_a VSS VSS VDD18 VDD18 CAL_DONE sky130_fd_sc_hd__buf_2
xout_trim5 trim5_a VSS VSS VDD18 VDD18 TRIM5 sky130_fd_sc_hd__buf_2
xout_trim4 trim4_a VSS VSS VDD18 VDD18 TRIM4 sky130_fd_sc_hd__buf_2
xout_trim3 trim3_a VSS VSS VDD18 VDD18 TRIM3 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_a VSS VSS VDD18 VDD18 TRIM2 sky130_fd_sc_hd__buf_2
xout_trim1 trim1_a VSS VSS VDD18 VDD18 TRIM1 sky130_fd_sc_hd__buf_2
xout_trim0 trim0_a VSS VSS VDD18 VDD18 TRIM0 sky130_fd_sc_hd__buf_2
xout_sel_a3 sel_a3_a VSS VSS VDD18 VDD18 SEL_A3 sky130_fd_sc_hd__buf_2
xout_sel_a2 sel_a2_a VSS VSS VDD18 VDD18 SEL_A2 sky130_fd_sc_hd__buf_2
xout_sel_a1 sel_a1_a VSS VSS VDD18 VDD18 SEL_A1 sky130_fd_sc_hd__buf_2
xout_sel_a0 sel_a0_a VSS VSS VDD18 VDD18 SEL_A0 sky130_fd_sc_hd__buf_2
xout_sel_b3 sel_b3_a VSS VSS VDD18 VDD18 SEL_B3 sky130_fd_sc_hd__buf_2
xout_sel_b2 sel_b2_a VSS VSS VDD18 VDD18 SEL_B2 sky130_fd_sc_hd__buf_2
xout_sel_b1 sel_b1_a VSS VSS VDD18 VDD18 SEL_B1 sky130_fd_sc_hd__buf_2
xout_sel_b0 sel_b0_a VSS VSS VDD18 VDD18 SEL_B0 sky130_fd_sc_hd__buf_2
xout_sel_c3 sel_c3_a VSS VSS VDD18 VDD18 SEL_C3 sky130_fd_sc_hd__buf_2
xout_sel_c2 sel_c2_a VSS VSS VDD18 VDD18 SEL_C2 sky130_fd_sc_hd__buf_2
xout_sel_c1 sel_c1_a VSS VSS VDD18 VDD18 SEL_C1 sky130_fd_sc_hd__buf_2
xout_sel_c0 sel_c0_a VSS VSS VDD18 VDD18 SEL_C0 sky130_fd_sc_hd__buf_2
xout_s_cath s_cath_a VSS VSS VDD18 VDD18 S_CATH sky130_fd_sc_hd__buf_2
xout_s_cal s_cal_a VSS VSS VDD18 VDD18 S_CAL sky130_fd_sc_hd__buf_2
xout_f_on f_on_a VSS VSS VDD18 VDD18 F_ON sky130_fd_sc_hd__buf_2
xout_m_on m_on_a VSS VSS VDD18 VDD18 M_ON sky130_fd_sc_hd__buf_2
xout_anod anod_a VSS VSS VDD18 VDD18 ANOD sky130_fd_sc_hd__buf_2
xout_m_cal m_cal_a VSS VSS VDD18 VDD18 M_CAL sky130_fd_sc_hd__buf_2
xout_half half_a VSS VSS VDD18 VDD18 HALF sky130_fd_sc_hd__buf_2
xout_int_rst int_rst_a VSS VSS VDD18 VDD18 INT_RST sky130_fd_sc_hd__buf_2
xout_bias_on bias_on_a VSS VSS VDD18 VDD18 BIAS_ON sky130_fd_sc_hd__buf_2
xout_cal_on cal_on_a VSS VSS VDD18 VDD18 CAL_ON sky130_fd_sc_hd__buf_2

* WIRE LOADS
* about 100 um of route from the controller to each level shifter
CW_cal_done CAL_DONE VSS 20f
CW_trim5 TRIM5 VSS 20f
CW_trim4 TRIM4 VSS 20f
CW_trim3 TRIM3 VSS 20f
CW_trim2 TRIM2 VSS 20f
CW_trim1 TRIM1 VSS 20f
CW_trim0 TRIM0 VSS 20f
CW_sel_a3 SEL_A3 VSS 20f
CW_sel_a2 SEL_A2 VSS 20f
CW_sel_a1 SEL_A1 VSS 20f
CW_sel_a0 SEL_A0 VSS 20f
CW_sel_b3 SEL_B3 VSS 20f
CW_sel_b2 SEL_B2 VSS 20f
CW_sel_b1 SEL_B1 VSS 20f
CW_sel_b0 SEL_B0 VSS 20f
CW_sel_c3 SEL_C3 VSS 20f
CW_sel_c2 SEL_C2 VSS 20f
CW_sel_c1 SEL_C1 VSS 20f
CW_sel_c0 SEL_C0 VSS 20f
CW_s_cath S_CATH VSS 20f
CW_s_cal S_CAL VSS 20f
CW_f_on F_ON VSS 20f
CW_m_on M_ON VSS 20f
CW_anod ANOD VSS 20f
CW_m_cal M_CAL VSS 20f
CW_half HALF VSS 20f
CW_int_rst INT_RST VSS 20f
CW_bias_on BIAS_ON VSS 20f
CW_cal_on CAL_ON VSS 20f
.ends controller_io
