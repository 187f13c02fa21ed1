* Logara control logic under d_cosim (Icarus): smoke case
* Written by tests/cases/logic_make_cosim_case.py; run by logara.logic.cosim_smoke().
* Clock: d_osc at 50 MHz (rising edges at 10 ns + k * 20 ns). Reset, register writes and
* detector decisions: d_source from logic_cosim_stim.txt. Every digital element has its
* delays given explicitly.
vctl ctl 0 dc 0.5
aclk %v(ctl) clk_ref clkosc
.model clkosc d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
astim [ rst_n late reg_we reg_addr_0 reg_addr_1 reg_addr_2 reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6 reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13 reg_wdata_14 reg_wdata_15 clk2 fdiv ] stim
.model stim d_source input_file="logic_cosim_stim.txt"
actrl [ clk_ref rst_n late reg_we reg_addr_0 reg_addr_1 reg_addr_2 reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6 reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13 reg_wdata_14 reg_wdata_15 clk2 fdiv ]
+ [ dco_en oe mmd_rst p_0 p_1 p_2 cdis_0 cdis_1 cdis_2 cdis_3 cdis_4 cdis_5 cdis_6 cdis_7 cdis_8 cdis_9 cdis_10 cdis_11 cdis_12 cdis_13 cdis_14 cdis_15 cdis_16 cdis_17 cdis_18 cdis_19 cdis_20 cdis_21 cdis_22 cdis_23 cdis_24 cdis_25 cdis_26 cdis_27 cdis_28 cdis_29 cdis_30 cdis_31 cdis_32 cdis_33 cdis_34 cdis_35 cdis_36 cdis_37 cdis_38 cdis_39 cdis_40 cdis_41 cdis_42 cdis_43 cdis_44 cdis_45 cdis_46 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 f3_7 f3_8 f3_9 f3_10 f3_11 f3_12 f3_13 f3_14 f3_15 dsel1_0 dsel1_1 dsel1_2 dsel1_3 dsel1_4 dsel1_5 dsel1_6 dsel1_7 dsel1_8 dsel2_0 dsel2_1 dsel2_2 dsel2_3 dsel2_4 dsel2_5 dsel2_6 dsel2_7 dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 locked state_0 state_1 state_2 state_3 int_sat ] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["logara_cosim.vvp"] delay=10e-12
.control
set num_threads=1
tran 0.1n 3e-06
eprint clk_ref dco_en oe mmd_rst p_0 p_1 p_2 dcap_0 dcap_1 dcap_2 dcap_3 dcap_4 dsel2_0 dsel2_1 dsel2_2 dsel2_3 dsel2_4 dsel2_5 dsel2_6 dsel2_7 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 f3_7 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 state_0 state_1 state_2 state_3 locked cdis_23 cdis_24 s1_0 s2_3
.endc
.end
