Caetone osc: whole circuit from a supply ramp at the default code
* ============================================================================
* osc.sp    Whole circuit from power-up, logic through d_cosim
* ============================================================================
.include $ROOT/cells/caetone_core.spice
.include $ROOT/benches/caetone_ctrl.inc
.include $ROOT/benches/caetone_feed.inc
.include $ROOT/build/cosim/caetone_ctrl_model.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
* vdda feeds the analog blocks alone, so its current is their power.
* vddb feeds the bench's bias source, vddl the logic and its buffers.
Vdda   vdda 0 PWL(0 0 1u {vdd})
Vddb   vddb 0 PWL(0 0 1u {vdd})
Vddl   vddl 0 PWL(0 0 1u {vdd})

* ---------------------------------------------------------------- ibias and vref
Xfeed  ibias vref vddb caetone_feed

* ---------------------------------------------------------------- logic inputs
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 1.2u 0 1.201u {vdd})
Ven    en    0 PWL(0 0 1.5u 0 1.501u {vdd})
Vload  load  0 0
Vcal   cal   0 0
Vcin   cin   0 0

Xctrl  clk rst_n en cal load cin cin cin cin cin osc
+      pd_n go kick c0 c1 c2 c3 c4 done fault vddl 0 caetone_ctrl_io vhi={vdd}

* ---------------------------------------------------------------- core and load
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- figures
.meas tran idda    avg i(Vdda) from=40u to=50u
.meas tran power_mw param='-idda*vdd*1000'
.meas tran tone_dc_v avg v(tone) from=40u to=50u

* ---------------------------------------------------------------- amplifier currents
* Only the network's own devices, the core's wire loads and the load are
* read, since the amplifier's devices are renumbered once it is extracted.
* The input is the current of R1 into the series capacitors, and the
* output the sum of every current that leaves the tone node.
.control
set wr_vecnames
set wr_singlescale
save tone osc in v(xcore.vctl) v(xcore.vrect) i(Vdda) pd_n go
save @r.xcore.xwien.xr1.x0.rbody[i] @c.xcore.xwien.xr1.x0.xc1.c0[i] @c.xcore.cw2[i]
save @r.xcore.xwien.xr1.x0.rhead[i] @c.xcore.xwien.xr1.x0.xc0.c0[i]
save @r.xcore.xwien.xr2.x0.rhead[i] @c.xcore.xwien.xr2.x0.xc0.c0[i]
save @c.xcore.xwien.xc2.c1[i] @c.xcore.xwien.xc2b0.c1[i] @c.xcore.xwien.xc2b1.c1[i]
save @c.xcore.xwien.xc2b2.c1[i] @c.xcore.xwien.xc2b3.c1[i] @c.xcore.xwien.xc2b4.c1[i]
save @c.xcore.xwien.xck.c1[i] @c.xcore.cw1[i] @cload[i] @rload[i]
tran 2n 50u 0 2n

let amp_in  = @r.xcore.xwien.xr1.x0.rbody[i] - @c.xcore.xwien.xr1.x0.xc1.c0[i] - @c.xcore.cw2[i]
let amp_out = @r.xcore.xwien.xr1.x0.rhead[i] + @c.xcore.xwien.xr1.x0.xc0.c0[i]
let amp_out = amp_out + @r.xcore.xwien.xr2.x0.rhead[i] + @c.xcore.xwien.xr2.x0.xc0.c0[i]
let amp_out = amp_out + @c.xcore.xwien.xc2.c1[i] + @c.xcore.xwien.xc2b0.c1[i] + @c.xcore.xwien.xc2b1.c1[i]
let amp_out = amp_out + @c.xcore.xwien.xc2b2.c1[i] + @c.xcore.xwien.xc2b3.c1[i] + @c.xcore.xwien.xc2b4.c1[i]
let amp_out = amp_out - @c.xcore.xwien.xck.c1[i] + @c.xcore.cw1[i] + @cload[i] + @rload[i]
wrdata osc.txt tone osc v(xcore.vctl) v(xcore.vrect) amp_in amp_out
quit
.endc
.end
