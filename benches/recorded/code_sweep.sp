Caetone code_sweep: whole circuit at a loaded code
* ============================================================================
* code_sweep.sp    Whole circuit at a loaded capacitor code
* ============================================================================
.param code=11
.include $ROOT/cells/caetone_core.spice
.include $ROOT/benches/caetone_ctrl.inc
.include $ROOT/benches/caetone_feed.inc
.include $ROOT/build/cosim/caetone_ctrl_model.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 {vdd}
Vddb   vddb 0 {vdd}
Vddl   vddl 0 {vdd}

* ---------------------------------------------------------------- ibias and vref
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- logic inputs
* The code is loaded while en is low and kept through the run
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 0.2u 0 0.201u {vdd})
Vload  load  0 PWL(0 0 0.5u 0 0.501u {vdd} 0.8u {vdd} 0.801u 0)
Vcal   cal   0 0
Ven    en    0 PWL(0 0 1.5u 0 1.501u {vdd})
Vcin0  cin0  0 {vdd*(floor(code/1)  - 2*floor(code/2))}
Vcin1  cin1  0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vcin2  cin2  0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vcin3  cin3  0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vcin4  cin4  0 {vdd*(floor(code/16) - 2*floor(code/32))}

Xctrl  clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={vdd}

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- figures
.meas tran c0_v find v(c0) at=34u
.meas tran c1_v find v(c1) at=34u
.meas tran c2_v find v(c2) at=34u
.meas tran c3_v find v(c3) at=34u
.meas tran c4_v find v(c4) at=34u
.meas tran code_read param='nint((c0_v + 2*c1_v + 4*c2_v + 8*c3_v + 16*c4_v)/vdd)'

.control
set wr_vecnames
set wr_singlescale
save tone c0 c1 c2 c3 c4
tran 2n 35u 0 2n
wrdata code_sweep.txt tone
quit
.endc
.end
