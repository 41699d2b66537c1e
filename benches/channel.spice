.subckt lipari_chan spad stop_in en_in clk_in tm_in rst_n_in vdd vdd_dig vss

* pad buffers
xpad_stop stop_in vss vss vdd_dig vdd_dig stop sky130_fd_sc_hd__buf_2
xpad_en en_in vss vss vdd_dig vdd_dig en sky130_fd_sc_hd__buf_2
xpad_clk clk_in vss vss vdd_dig vdd_dig clk sky130_fd_sc_hd__buf_2

* the channel, with a zero-volt meter in each block's supply
xtdc spad stop en arm fe_arm hold read arb_rst ring_rst cnt_rst tm_gate abort busy eoc d0 d1 d2 d3
+ d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 half
+ vdd_qfe vdd_engen vdd_core vdd_cnt vss lipari_tdc
vqfe vdd vdd_qfe 0
vengen vdd vdd_engen 0
vcore vdd vdd_core 0
vcnt vdd vdd_cnt 0

* one kit gate on each analog output and on en
xsense_busy busy vss vss vdd_dig vdd_dig busy_sense sky130_fd_sc_hd__buf_1
xsense_eoc eoc vss vss vdd_dig vdd_dig eoc_sense sky130_fd_sc_hd__buf_1
xsense_d15 d15 vss vss vdd_dig vdd_dig d15_sense sky130_fd_sc_hd__buf_1
xsense_d14 d14 vss vss vdd_dig vdd_dig d14_sense sky130_fd_sc_hd__buf_1
xsense_d13 d13 vss vss vdd_dig vdd_dig d13_sense sky130_fd_sc_hd__buf_1
xsense_d12 d12 vss vss vdd_dig vdd_dig d12_sense sky130_fd_sc_hd__buf_1
xsense_d11 d11 vss vss vdd_dig vdd_dig d11_sense sky130_fd_sc_hd__buf_1
xsense_d10 d10 vss vss vdd_dig vdd_dig d10_sense sky130_fd_sc_hd__buf_1
xsense_d9 d9 vss vss vdd_dig vdd_dig d9_sense sky130_fd_sc_hd__buf_1
xsense_d8 d8 vss vss vdd_dig vdd_dig d8_sense sky130_fd_sc_hd__buf_1
xsense_d7 d7 vss vss vdd_dig vdd_dig d7_sense sky130_fd_sc_hd__buf_1
xsense_d6 d6 vss vss vdd_dig vdd_dig d6_sense sky130_fd_sc_hd__buf_1
xsense_d5 d5 vss vss vdd_dig vdd_dig d5_sense sky130_fd_sc_hd__buf_1
xsense_d4 d4 vss vss vdd_dig vdd_dig d4_sense sky130_fd_sc_hd__buf_1
xsense_d3 d3 vss vss vdd_dig vdd_dig d3_sense sky130_fd_sc_hd__buf_1
xsense_d2 d2 vss vss vdd_dig vdd_dig d2_sense sky130_fd_sc_hd__buf_1
xsense_d1 d1 vss vss vdd_dig vdd_dig d1_sense sky130_fd_sc_hd__buf_1
xsense_d0 d0 vss vss vdd_dig vdd_dig d0_sense sky130_fd_sc_hd__buf_1
xsense_q9 q9 vss vss vdd_dig vdd_dig q9_sense sky130_fd_sc_hd__buf_1
xsense_q8 q8 vss vss vdd_dig vdd_dig q8_sense sky130_fd_sc_hd__buf_1
xsense_q7 q7 vss vss vdd_dig vdd_dig q7_sense sky130_fd_sc_hd__buf_1
xsense_q6 q6 vss vss vdd_dig vdd_dig q6_sense sky130_fd_sc_hd__buf_1
xsense_q5 q5 vss vss vdd_dig vdd_dig q5_sense sky130_fd_sc_hd__buf_1
xsense_q4 q4 vss vss vdd_dig vdd_dig q4_sense sky130_fd_sc_hd__buf_1
xsense_q3 q3 vss vss vdd_dig vdd_dig q3_sense sky130_fd_sc_hd__buf_1
xsense_q2 q2 vss vss vdd_dig vdd_dig q2_sense sky130_fd_sc_hd__buf_1
xsense_q1 q1 vss vss vdd_dig vdd_dig q1_sense sky130_fd_sc_hd__buf_1
xsense_q0 q0 vss vss vdd_dig vdd_dig q0_sense sky130_fd_sc_hd__buf_1
xsense_half half vss vss vdd_dig vdd_dig half_sense sky130_fd_sc_hd__buf_1
xsense_en en vss vss vdd_dig vdd_dig en_sense sky130_fd_sc_hd__buf_1

* into the logic, one threshold so that no edge passes through unknown
alogic_in [ clk rst_n_in tm_in en_sense busy_sense eoc_sense d15_sense d14_sense d13_sense d12_sense
+ d11_sense d10_sense d9_sense d8_sense d7_sense d6_sense d5_sense d4_sense d3_sense d2_sense
+ d1_sense d0_sense q9_sense q8_sense q7_sense q6_sense q5_sense q4_sense q3_sense q2_sense q1_sense
+ q0_sense half_sense ]
+ [ clk_logic rst_n_logic tm_logic en_logic busy_logic eoc_logic d15_logic d14_logic d13_logic
+ d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic d3_logic
+ d2_logic d1_logic d0_logic q9_logic q8_logic q7_logic q6_logic q5_logic q4_logic q3_logic q2_logic
+ q1_logic q0_logic half_logic ] lipari_logic_in
.model lipari_logic_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p

* control logic on Icarus
actrl [ clk_logic rst_n_logic tm_logic en_logic busy_logic eoc_logic d15_logic d14_logic d13_logic
+ d12_logic d11_logic d10_logic d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic d3_logic
+ d2_logic d1_logic d0_logic q9_logic q8_logic q7_logic q6_logic q5_logic q4_logic q3_logic q2_logic
+ q1_logic q0_logic half_logic ]
+ [ arm_logic fe_arm_logic hold_logic read_logic arb_rst_logic ring_rst_logic cnt_rst_logic
+ tm_gate_logic abort_logic valid_logic overflow_logic error_logic coarse9_logic coarse8_logic
+ coarse7_logic coarse6_logic coarse5_logic coarse4_logic coarse3_logic coarse2_logic coarse1_logic
+ coarse0_logic fine4_logic fine3_logic fine2_logic fine1_logic fine0_logic ] lipari_ctrl_vvp
.model lipari_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lipari_ctrl_cosim.vvp"] delay=100p

* out of the logic through kit buffers
alogic_out [ arm_logic fe_arm_logic hold_logic read_logic arb_rst_logic ring_rst_logic cnt_rst_logic
+ tm_gate_logic abort_logic ]
+ [ arm_level fe_arm_level hold_level read_level arb_rst_level ring_rst_level cnt_rst_level
+ tm_gate_level abort_level ] lipari_logic_out
.model lipari_logic_out dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} input_load=1f t_rise=50p t_fall=50p
xdrive_arm arm_level vss vss vdd_dig vdd_dig arm sky130_fd_sc_hd__buf_2
xdrive_fe_arm fe_arm_level vss vss vdd_dig vdd_dig fe_arm sky130_fd_sc_hd__buf_2
xdrive_hold hold_level vss vss vdd_dig vdd_dig hold sky130_fd_sc_hd__buf_2
xdrive_read read_level vss vss vdd_dig vdd_dig read sky130_fd_sc_hd__buf_2
xdrive_arb_rst arb_rst_level vss vss vdd_dig vdd_dig arb_rst sky130_fd_sc_hd__buf_2
xdrive_ring_rst ring_rst_level vss vss vdd_dig vdd_dig ring_rst sky130_fd_sc_hd__buf_2
xdrive_cnt_rst cnt_rst_level vss vss vdd_dig vdd_dig cnt_rst sky130_fd_sc_hd__buf_2
xdrive_tm_gate tm_gate_level vss vss vdd_dig vdd_dig tm_gate sky130_fd_sc_hd__buf_2
xdrive_abort abort_level vss vss vdd_dig vdd_dig abort sky130_fd_sc_hd__buf_2

.ends
