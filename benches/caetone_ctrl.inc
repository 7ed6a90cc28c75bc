* ============================================================================
* caetone_ctrl.inc    Mixed-signal wrapper of the control logic
* ============================================================================
* A deck that instantiates caetone_ctrl_io must also include
* build/cosim/caetone_ctrl_model.inc, which make cosim writes with the
* absolute path of the Verilator library.

.subckt caetone_ctrl_io clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc_a
+ pd_n go kick code0 code1 code2 code3 code4 done fault vdd vss vhi=1.8

* ---------------------------------------------------------------- input bridges
Aclk   [clk rst_n en cal load]       [clk_d rst_n_d en_d cal_d load_d]     ctrl_in
Acode  [cin0 cin1 cin2 cin3 cin4]    [cin0_d cin1_d cin2_d cin3_d cin4_d]  ctrl_in

* The logic sees the inverted comparator output. Only its edge rate
* matters to the watchdog, so the polarity is left as it is.
Xinv   osc_a vss vss vdd vdd osc_b   sky130_fd_sc_hd__inv_1
Aosc   [osc_b]                       [osc_d]                               ctrl_in

.model ctrl_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=0.1n fall_delay=0.1n

* ---------------------------------------------------------------- logic
* d_cosim maps the first node of each list to the top bit of din and dout.
* The count readback stays digital and unbridged here.
Actrl  [cal_d cin4_d cin3_d cin2_d cin1_d cin0_d load_d osc_d en_d rst_n_d clk_d]
+      [count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+       done_d fault_d code4_d code3_d code2_d code1_d code0_d kick_d go_d pd_n_d]
+      caetone_ctrl_cosim

* ---------------------------------------------------------------- output bridges
* dac_bridge drives against the deck ground, so vss must be node 0
Aout   [pd_n_d go_d kick_d done_d fault_d]
+      [pd_n_b go_b kick_b done_b fault_b]                                 ctrl_out
Acode_out [code0_d code1_d code2_d code3_d code4_d]
+      [code0_b code1_b code2_b code3_b code4_b]                           ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vhi} out_undef={vhi/2}
+      t_rise=0.2n t_fall=0.2n

* ---------------------------------------------------------------- output buffers
Xbpd   pd_n_b  vss vss vdd vdd pd_n  sky130_fd_sc_hd__buf_2
Xbgo   go_b    vss vss vdd vdd go    sky130_fd_sc_hd__buf_2
Xbkick kick_b  vss vss vdd vdd kick  sky130_fd_sc_hd__buf_2
Xbdone done_b  vss vss vdd vdd done  sky130_fd_sc_hd__buf_2
Xbflt  fault_b vss vss vdd vdd fault sky130_fd_sc_hd__buf_2
Xbc0   code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbc1   code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbc2   code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbc3   code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbc4   code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

.ends caetone_ctrl_io
