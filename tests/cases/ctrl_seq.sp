caetone_ctrl_io sequence, trim register and watchdog
* ============================================================================
* ctrl_seq.sp    Control logic co-simulated with kit cells
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/cosim/caetone_ctrl_model.inc
.include ../../benches/caetone_ctrl.inc

.param vdd=1.8

* ---------------------------------------------------------------- supply
Vdd    vdd 0 {vdd}

* ---------------------------------------------------------------- clock and reset
* Data inputs change on multiples of 50 ns, halfway between rising clock edges
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 120n 0 121n {vdd} 100u {vdd} 100.001u 0)

* ---------------------------------------------------------------- enable
Ven    en    0 PWL(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})

* ---------------------------------------------------------------- trim load
* Codes 21, 14 and 27 are loaded while off, waking and running. code_in
* returns to 0 after the last load to show that only load writes.
Vload  load  0 PWL(0 0 500n 0 501n {vdd} 550n {vdd} 551n 0
+                  1.6u 0 1.601u {vdd} 1.65u {vdd} 1.651u 0
+                  4u 0 4.001u {vdd} 4.05u {vdd} 4.051u 0)
Vcin0  cin0  0 PWL(0 0 450n 0 451n {vdd} 1.55u {vdd} 1.551u 0 3.95u 0 3.951u {vdd} 4.1u {vdd} 4.101u 0)
Vcin1  cin1  0 PWL(0 0 1.55u 0 1.551u {vdd} 4.1u {vdd} 4.101u 0)
Vcin2  cin2  0 PWL(0 0 450n 0 451n {vdd} 3.95u {vdd} 3.951u 0)
Vcin3  cin3  0 PWL(0 0 1.55u 0 1.551u {vdd} 4.1u {vdd} 4.101u 0)
Vcin4  cin4  0 PWL(0 0 450n 0 451n {vdd} 1.55u {vdd} 1.551u 0 3.95u 0 3.951u {vdd} 4.1u {vdd} 4.101u 0)

* ---------------------------------------------------------------- calibration request
* cal rises in RUN of the second enable, so the search starts on the edge
Vcal   cal   0 PWL(0 0 15u 0 15.001u {vdd})

* ---------------------------------------------------------------- comparator stand-in
* A 2 MHz square wave that stops from 6 us to 10.5 us. The gate switches
* while the wave is low to avoid a runt pulse.
Vfree  osc_free 0 PULSE(0 {vdd} 130n 2n 2n 248n 500n)
Vrun   osc_run  0 PWL(0 {vdd} 6u {vdd} 6.001u 0 10.5u 0 10.501u {vdd})

* From 12.5 us, while en is low, the wave is handed to a tone that follows
* the code as the banks would. The capacitance is 0.72 + 0.71 code / 31 of
* nominal and 2 MHz falls at code 6.4, so the search must end on 6.
Bcode  code_v   0 V = u(v(code0)-0.9) + 2*u(v(code1)-0.9) + 4*u(v(code2)-0.9)
+                    + 8*u(v(code3)-0.9) + 16*u(v(code4)-0.9)
Avco   code_v   vco_d  tone_law
Avco_a [vco_d]  [osc_vco] tone_out
Vsel   osc_sel  0 PWL(0 0 12.5u 0 12.501u {vdd})
Bosc   osc_a    0 V = v(osc_sel) > {vdd/2} ? v(osc_vco) : (v(osc_run) > {vdd/2} ? v(osc_free) : 0)

.model tone_law d_osc duty_cycle=0.5 init_phase=0 rise_delay=0.1n fall_delay=0.1n
+ cntl_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31]
+ freq_array=[2.40717e+06 2.33296e+06 2.26318e+06 2.19746e+06 2.13545e+06 2.07685e+06
+             2.02137e+06 1.96878e+06 1.91886e+06 1.8714e+06  1.82624e+06 1.78321e+06
+             1.74215e+06 1.70295e+06 1.66547e+06 1.6296e+06  1.59525e+06 1.56231e+06
+             1.53071e+06 1.50036e+06 1.47119e+06 1.44314e+06 1.41613e+06 1.39012e+06
+             1.36504e+06 1.34085e+06 1.31751e+06 1.29496e+06 1.27318e+06 1.25211e+06
+             1.23173e+06 1.212e+06]
.model tone_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* ---------------------------------------------------------------- device under test
Xctrl  clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc_a
+      pd_n go kick code0 code1 code2 code3 code4 done fault vdd 0 caetone_ctrl_io vhi={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.5n 100.5u 0 2n
wrdata ctrl_seq.txt clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc_a
+ pd_n go kick code0 code1 code2 code3 code4 done fault
quit
.endc

.end
