Caetone wake_edge: wake-up with the bias edge moved against go
* ============================================================================
* wake_edge.sp    Wake-up with the bias edge moved against go
* ============================================================================
.param shift=0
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
* Load code 01101 (13) while en is low rather than keep the reset default
* of 11, so that the code printed at the end shows it survived power-down.
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 0.2u 0 0.201u {vdd})
Vload  load  0 PWL(0 0 0.5u 0 0.501u {vdd} 0.8u {vdd} 0.801u 0)
Vcal   cal   0 0
Ven    en    0 PWL(0 0 3u 0 3.001u {vdd})
Vcin0  cin0  0 {vdd}
Vcin1  cin1  0 0
Vcin2  cin2  0 {vdd}
Vcin3  cin3  0 {vdd}
Vcin4  cin4  0 0

Xctrl  clk rst_n en cal load cin0 cin1 cin2 cin3 cin4 osc
+      pd_logic go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={vdd}

* ---------------------------------------------------------------- moved bias edge
* The logic raises pd_n on the clock edge after en, near 3.027 us, and go
* 1.5 us later. The core's pd_n comes instead from this edge, moved by shift,
* through a kit buffer like the logic's own.
Vpd    pd_src 0 PWL(0 0 {3.027u+shift} 0 {3.028u+shift} {vdd})
Xbpd   pd_src 0 0 vddl vddl pd_n sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- power-down state
* Start vctl and both ends of C_int at 0 V, where the power-down ties hold
* them, the far end of the clamp window from vpre.
.ic v(xcore.vctl)=0 v(xcore.xinteg.vint)=0 v(xcore.xinteg.vc)=0

* ---------------------------------------------------------------- figures
.meas tran c0_v find v(c0) at=44u
.meas tran c1_v find v(c1) at=44u
.meas tran c2_v find v(c2) at=44u
.meas tran c3_v find v(c3) at=44u
.meas tran c4_v find v(c4) at=44u
.meas tran code param='nint((c0_v + 2*c1_v + 4*c2_v + 8*c3_v + 16*c4_v)/vdd)'

.control
set wr_vecnames
set wr_singlescale
save tone v(xcore.vctl) v(xcore.vrect) c0 c1 c2 c3 c4 pd_n pd_logic go
tran 2n 45u 0 2n
wrdata wake_edge.txt tone v(xcore.vctl) v(xcore.vrect)
quit
.endc
.end
