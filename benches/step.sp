Caetone step: envelope response to a 10 % step of vref, up and down
* ============================================================================
* step.sp    Envelope overshoot after vref steps of 10 %
* ============================================================================
.include $ROOT/cells/caetone_core.spice
.include $ROOT/benches/caetone_ctrl.inc
.include $ROOT/benches/caetone_feed.inc
.include $ROOT/build/cosim/caetone_ctrl_model.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- step times
* The bench's post command repeats t_up and t_down, so change them together.
.param t_up   = 50u
.param t_down = 75u
.param t_edge = 10n

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 {vdd}
Vddb   vddb 0 {vdd}
Vddl   vddl 0 {vdd}

* ---------------------------------------------------------------- ibias and vref
* The feed's own vref output ends on a spare node, and the core takes vref
* from a stepped source through the same 10 kOhm.
Xfeed  ibias vref_spare vddb caetone_feed
Vstep  vref_step 0 PWL(0 0.9 {t_up} 0.9 {t_up + t_edge} 0.99
+                      {t_down} 0.99 {t_down + t_edge} 0.9)
Rstep  vref_step vref 10k

* ---------------------------------------------------------------- logic inputs
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 0.2u 0 0.201u {vdd})
Ven    en    0 PWL(0 0 1u 0 1.001u {vdd})
Vload  load  0 0
Vcal   cal   0 0
Vcin   cin   0 0

Xctrl  clk rst_n en cal load cin cin cin cin cin osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={vdd}

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

.control
set wr_vecnames
set wr_singlescale
save tone v(xcore.vctl) v(xcore.vrect) vref
tran 2n 100u 0 2n
wrdata step.txt tone v(xcore.vctl) v(xcore.vrect) vref
quit
.endc
.end
