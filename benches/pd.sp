Caetone pd: whole circuit held in power-down, supply current after 50 us
* ============================================================================
* pd.sp    Power-down current of the analog blocks
* ============================================================================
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
* Reset lifts at 1 us, so that for most of the run en alone holds pd_n low,
* as between two enables. The reset also loads the default code.
Vclk   clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
Ven    en    0 0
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
.control
save i(Vdda) i(Vddb) ibias pd_n go tone
tran 50n 50u

* ngspice counts a source's current from its positive node through it, so
* a supply that delivers current reads negative.
meas tran idda     avg i(Vdda) from=49u to=50u
meas tran iddb     avg i(Vddb) from=49u to=50u
meas tran vibias_v find v(ibias) at=50u
meas tran pd_n_v   find v(pd_n)  at=50u
let ipd_ua   = -idda*1e6
let ifeed_ua = -iddb*1e6

* Refuse a negative figure. Current that flows back into vdda would come in
* from a pin, and the row's lone maximum would pass it.
if ipd_ua < 0
  echo "Error: vdda takes in current in power-down (ipd_ua below zero)"
else
  print ipd_ua
end
print ifeed_ua
quit
.endc
.end
