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
Vrst   rst_n 0 PWL(0 0 120n 0 121n {vdd} 16u {vdd} 16.001u 0)

* ---------------------------------------------------------------- enable
Ven    en    0 PWL(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})

* ---------------------------------------------------------------- trim load
* Codes 21, 14 and 27 are loaded while off, waking and running. code_in
* returns to 0 after the last load to show that only load writes.
Vload  load  0 PWL(0 0 500n 0 501n {vdd} 550n {vdd} 551n 0
+                  1.6u 0 1.601u {vdd} 1.65u {vdd} 1.651u 0
+                  4u 0 4.001u {vdd} 4.05u {vdd} 4.051u 0)
Vcal   cal   0 0
Vcin0  cin0  0 PWL(0 0 450n 0 451n {vdd} 1.55u {vdd} 1.551u 0 3.95u 0 3.951u {vdd} 4.1u {vdd} 4.101u 0)
Vcin1  cin1  0 PWL(0 0 1.55u 0 1.551u {vdd} 4.1u {vdd} 4.101u 0)
Vcin2  cin2  0 PWL(0 0 450n 0 451n {vdd} 3.95u {vdd} 3.951u 0)
Vcin3  cin3  0 PWL(0 0 1.55u 0 1.551u {vdd} 4.1u {vdd} 4.101u 0)
Vcin4  cin4  0 PWL(0 0 450n 0 451n {vdd} 1.55u {vdd} 1.551u 0 3.95u 0 3.951u {vdd} 4.1u {vdd} 4.101u 0)

* ---------------------------------------------------------------- comparator stand-in
* A 2 MHz square wave that stops from 6 us to 10.5 us. The gate switches
* while the wave is low to avoid a runt pulse.
Vfree  osc_free 0 PULSE(0 {vdd} 130n 2n 2n 248n 500n)
Vrun   osc_run  0 PWL(0 {vdd} 6u {vdd} 6.001u 0 10.5u 0 10.501u {vdd})
Bosc   osc_a    0 V = v(osc_run) > {vdd/2} ? v(osc_free) : 0

* ---------------------------------------------------------------- device under test
Xctrl  clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc_a
+      pd_n go kick code0 code1 code2 code3 code4 done fault vdd 0 caetone_ctrl_io vhi={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.5n 16.5u 0 2n
wrdata ctrl_seq.txt clk rst_n en load cin0 cin1 cin2 cin3 cin4 osc_a
+ pd_n go kick code0 code1 code2 code3 code4 fault
quit
.endc

.end
