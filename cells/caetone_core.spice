* ============================================================================
* caetone_core.spice    Caetone analog core, block wiring and wire loads
* ============================================================================
.subckt caetone_core ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda vssa
Xbias  ibias pd_n vbp vbn vbpc vb_div vpre vdda vssa caetone_bias
Xamp   in tone steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda vssa caetone_amp
Xdiv   steer steer_dc mid vctl vb_div vdda vssa caetone_div
* The kick capacitor is driven from go. The logic's 50 ns kick pulse moved the
* tone up and back down, and its two edges mostly cancelled.
Xwien  tone in c0 c1 c2 c3 c4 go vdda vssa caetone_wien
Xrect  i_rect i_rect vrect vbp vbn pd_n vdda vssa caetone_rect
Xinteg vrect vref vctl vpre go vbn pd_n vdda vssa caetone_integ
Xcmp   i_cmp osc vbn pd_n vdda vssa caetone_cmp
Xdcl   tone vref mid vtgt vtr go vbp vbn pd_n vdda vssa caetone_dcloop
Xhold  tone vtgt vtr go vbp vbn pd_n vdda vssa caetone_hold

* ---------------------------------------------------------------- estimated wire loads
Cw1 tone  vssa 100f
Cw2 in    vssa 50f
Cw3 mid   vssa 30f
Cw4 vctl  vssa 20f
Cw5 vrect vssa 20f
Cw6 vtr   vssa 20f
Cw7 vtgt  vssa 10f
.ends caetone_core
