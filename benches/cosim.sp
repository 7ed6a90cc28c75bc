Caetone cosim: first search count on the whole circuit, logic through d_cosim
* ============================================================================
* cosim.sp    One search step of the logic on transistors
* ============================================================================
.include $ROOT/cells/caetone_core.spice
.include $ROOT/benches/caetone_feed.inc
.include $ROOT/build/cosim/caetone_ctrl_model.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 PWL(0 0 1u {vdd})
Vddb   vddb 0 PWL(0 0 1u {vdd})
Vddl   vddl 0 PWL(0 0 1u {vdd})

* ---------------------------------------------------------------- ibias and vref
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- logic inputs
* cal follows the logic supply, so the request is already high when the
* sequencer enters RUN and the search starts with the kick
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 1.2u 0 1.201u {vdd})
Ven    en    0 PWL(0 0 1.5u 0 1.501u {vdd})
Vload  load  0 0
Vcal   cal   0 PWL(0 0 1u {vdd})
Vcin   cin   0 0

* ---------------------------------------------------------------- logic
* The logic is placed here as in caetone_ctrl_io, with its count readback
* bridged to the nodes count0 to count8. Bridging the count inside the
* shared wrapper made the trim bench's search deck stop on a timestep
* that was too small, so the other benches keep the wrapper unchanged.
Aclk   [clk rst_n en cal load]       [clk_d rst_n_d en_d cal_d load_d]     ctrl_in
Acode  [cin cin cin cin cin]         [cin0_d cin1_d cin2_d cin3_d cin4_d]  ctrl_in
Xinv   osc 0 0 vddl vddl osc_b       sky130_fd_sc_hd__inv_1
Aosc   [osc_b]                       [osc_d]                               ctrl_in

.model ctrl_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=0.1n fall_delay=0.1n

Actrl  [cal_d cin4_d cin3_d cin2_d cin1_d cin0_d load_d osc_d en_d rst_n_d clk_d]
+      [count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+       done_d fault_d code4_d code3_d code2_d code1_d code0_d kick_d go_d pd_n_d]
+      caetone_ctrl_cosim

Aout   [pd_n_d go_d kick_d done_d fault_d]
+      [pd_n_b go_b kick_b done_b fault_b]                                 ctrl_out
Acode_out [code0_d code1_d code2_d code3_d code4_d]
+      [code0_b code1_b code2_b code3_b code4_b]                           ctrl_out
Acount [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d]
+      [count0 count1 count2 count3 count4 count5 count6 count7 count8]    ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      t_rise=0.2n t_fall=0.2n

Xbpd   pd_n_b  0 0 vddl vddl pd_n    sky130_fd_sc_hd__buf_2
Xbgo   go_b    0 0 vddl vddl go      sky130_fd_sc_hd__buf_2
Xbkick kick_b  0 0 vddl vddl kick    sky130_fd_sc_hd__buf_2
Xbdone done_b  0 0 vddl vddl done    sky130_fd_sc_hd__buf_2
Xbflt  fault_b 0 0 vddl vddl fault   sky130_fd_sc_hd__buf_2
Xbc0   code0_b 0 0 vddl vddl c0      sky130_fd_sc_hd__buf_2
Xbc1   code1_b 0 0 vddl vddl c1      sky130_fd_sc_hd__buf_2
Xbc2   code2_b 0 0 vddl vddl c2      sky130_fd_sc_hd__buf_2
Xbc3   code3_b 0 0 vddl vddl c3      sky130_fd_sc_hd__buf_2
Xbc4   code4_b 0 0 vddl vddl c4      sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- run
* The logic counts rising edges of its inverted input, which are falling
* edges of osc, about 25 ns ahead of the tone's falling pass through its
* DC. The count of code 16 opens on the second such edge after the kick
* and closes on the sixteenth after that, near 12.4 us, and the readback
* changes about 120 ns later. The next count cannot end before 16 us, so
* the readback holds one value at the end of the run.
.control
set wr_vecnames
set wr_singlescale
save tone osc c0 c1 c2 c3 c4 kick
save count0 count1 count2 count3 count4 count5 count6 count7 count8
tran 2n 16u 0 2n
wrdata cosim.txt tone osc c0 c1 c2 c3 c4 kick count0 count1 count2 count3 count4
+ count5 count6 count7 count8
quit
.endc
.end
