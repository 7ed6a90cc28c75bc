Caetone cosim: first search count on the whole circuit, logic through d_cosim
* ============================================================================
* cosim.sp    One search step of the logic on transistors
* ============================================================================
.include $ROOT/cells/caetone_core.spice
.include $ROOT/benches/caetone_ctrl.inc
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

Xctrl  clk rst_n en cal load cin cin cin cin cin osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={vdd}

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go kick c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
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
save xctrl.count0 xctrl.count1 xctrl.count2 xctrl.count3 xctrl.count4
save xctrl.count5 xctrl.count6 xctrl.count7 xctrl.count8
tran 2n 16u 0 2n
wrdata cosim.txt tone osc c0 c1 c2 c3 c4 kick xctrl.count0 xctrl.count1 xctrl.count2
+ xctrl.count3 xctrl.count4 xctrl.count5 xctrl.count6 xctrl.count7 xctrl.count8
quit
.endc
.end
