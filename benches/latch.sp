Caetone latch: DC gain of the positive-feedback loop, opened at the network
* ============================================================================
* latch.sp    DC loop gain of amplifier and network
* ============================================================================
.include $ROOT/benches/caetone_feed.inc

Vdda   vdda 0 {vdd}
Vddb   vddb 0 {vdd}
Xfeed  ibias vref vddb caetone_feed

Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
Xamp   in drive steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda 0 caetone_amp
Xdiv   steer steer_dc mid vpre vb_div vdda 0 caetone_div
Xwien  tone inw hi hi lo hi lo 0 vdda 0 caetone_wien
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda 0 caetone_rect
Xcmp   i_cmp osc vbn pd_n vdda 0 caetone_cmp
* The tone DC loop is left out. Its integrator would take up the injected
* current through mid and hold the forward gain near zero, which hides the
* positive-feedback path that this bench reads.
* core wire loads, as in caetone_core
Cw1 tone  0 100f
Cw2 in    0 50f
Cw3 mid   0 30f
Cw5 vrect 0 20f

* ---------------------------------------------------------------- loop break
* The network returns into Vhold instead of the amplifier input, and Vhold
* is set to the input's own operating point so that the break moves no bias.
Vout   drive tone 0
Vhold  inw 0 0.5
Iinj   0 in DC 0

* ---------------------------------------------------------------- enable, default code 01011, load
Vpd    pd_n 0 {vdd}
Vlo    lo 0 0
Vhi    hi 0 {vdd}
Cload  tone 0 1p
Rload  tone 0 50k

* ---------------------------------------------------------------- figures
.control
op
let vin_op = v(in)
alter Vhold dc = vin_op
print vin_op

dc Iinj -1u 1u 2u
let step         = 2u
let forward_gain = abs(i(Vout)[1] - i(Vout)[0])/step
let delta        = abs(i(Vhold)[1] - i(Vhold)[0])
let dc_loop_gain = delta/step
print forward_gain

* The capacitor model carries no leakage, so the returned current may move
* by nothing at all. A zero is kept only when the injection is seen to
* drive the network, since a dead amplifier or a wrong break would also
* give zero.
if forward_gain < 1
  echo "Error: the injected current does not reach the network (forward gain below 1)"
else
  print dc_loop_gain
end
quit
.endc
.end
