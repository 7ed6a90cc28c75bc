Caetone cmp: comparator alone, trip current on a slow triangle
* ============================================================================
* cmp.sp    Comparator trip current against a triangle input
* ============================================================================
.include $ROOT/cells/caetone_bias.spice
.include $ROOT/cells/caetone_cmp.spice
.include $ROOT/benches/caetone_feed.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
Vdda   vdda 0 {vdd}
Vddb   vddb 0 {vdd}
Vddl   vddl 0 {vdd}
Vpd    pd_n 0 {vdd}

* ---------------------------------------------------------------- bias
Xfeed  ibias vref vddb caetone_feed
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias

* ---------------------------------------------------------------- input current
* Twice the copy's 5 uA peak, down, up and down again at 1 uA/us, so the
* output crosses both ways whatever its first state and the comparator's
* delay moves the trip by under 0.05 uA. 1 MOhm and 50 fF
* stand for the copy's output, returned to a node held at the operating
* point. Vsense reads what reaches the comparator.
Isig   0 src PWL(0 0 2u 0 12u -10u 32u 10u 52u -10u)
Rsrc   src hold 1meg
Chold  hold 0 1
Csrc   src 0 50f
Vsense src i_cmp 0

* ---------------------------------------------------------------- comparator and logic input
Xdut   i_cmp osc vbn pd_n vdda 0 caetone_cmp
Xinv   osc 0 0 vddl vddl osc_b sky130_fd_sc_hd__inv_1

.control
set wr_vecnames
set wr_singlescale
save osc i(Vsense)
tran 5n 52u 0 5n
let i_in = i(Vsense)
wrdata cmp.txt osc i_in
quit
.endc
.end
