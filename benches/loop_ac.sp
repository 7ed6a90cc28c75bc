Caetone loop_ac: the positive-feedback loop opened at the amplifier input
* ============================================================================
* loop_ac.sp    Loop gain of amplifier and network, opened at the input
* ============================================================================
* The network's series branch returns into an AC ground (x, held by 1 F)
* instead of the amplifier input, and a 1 H choke carries the DC, so the
* operating point is the closed loop's. The current returned through Vret
* for a unit current into the input is the loop gain. The divider gate sits
* at vpre, where go releases it.
.include $ROOT/benches/caetone_feed.inc

Vdda   vdda 0 {vdd}
Vddb   vddb 0 {vdd}
Xfeed  ibias vref vddb caetone_feed

Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda 0 caetone_bias
Xamp   in tone steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda 0 caetone_amp
Xdiv   steer steer_dc mid vpre vb_div vdda 0 caetone_div
Xwien  tone inw hi hi lo hi lo 0 vdda 0 caetone_wien
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda 0 caetone_rect
Xcmp   i_cmp osc vbn pd_n vdda 0 caetone_cmp
Xdcl   tone vref mid vtgt vtr hi vbp vbn pd_n vdda 0 caetone_dcloop
* core wire loads, as in caetone_core
Cw1 tone  0 100f
Cw2 in    0 50f
Cw3 mid   0 30f
Cw5 vrect 0 20f

* ---------------------------------------------------------------- loop break
Vret   inw x 0
Cx     x 0 1
Lx     x in 1
Iinj   0 in DC 0 AC 1

* ---------------------------------------------------------------- enable, default code 01011, load
Vpd    pd_n 0 {vdd}
Vlo    lo 0 0
Vhi    hi 0 {vdd}
Cload  tone 0 1p
Rload  tone 0 50k

.control
set wr_singlescale
set wr_vecnames
ac dec 200 10k 3g
let mag = db(i(Vret))
let ph = 180/pi*cph(i(Vret))
meas ac f_tone_hz when ph=0 fall=1
meas ac gain_tone_db find mag at=f_tone_hz
wrdata loop_ac.txt mag ph
quit
.endc
.end
