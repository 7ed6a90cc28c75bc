* ============================================================================
* caetone_dcloop.spice    Tone DC loop: target, sense, integrator and trim
* ============================================================================
.subckt caetone_dcloop tone vref mid vtgt vtr go vbp vbn pd_n vdda vssa

* ---------------------------------------------------------------- control
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpg  gon  go   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMng  gon  go   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- target
* 20/29 of vref, 0.621 V, from 29 equal pieces. At 14 MOhm it draws 62 nA,
* which moves vref by 0.07 % through the 10 kOhm of its source. It stays on
* in power-down, because the tap settles with a 50 us time constant.
* The tap is slow on purpose. A step of vref moves the tone DC with it, and
* the DC shifts the amplifier's gain a little, which the amplitude loop takes
* up only through its integrator. At 7 us the envelope step overshot 36 %.
XRt1  vref   rt1    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt2  rt1    rt2    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt3  rt2    rt3    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt4  rt3    rt4    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt5  rt4    rt5    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt6  rt5    rt6    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt7  rt6    rt7    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt8  rt7    rt8    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt9  rt8    vtgt   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt10 vtgt   rt10   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt11 rt10   rt11   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt12 rt11   rt12   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt13 rt12   rt13   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt14 rt13   rt14   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt15 rt14   rt15   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt16 rt15   rt16   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt17 rt16   rt17   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt18 rt17   rt18   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt19 rt18   rt19   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt20 rt19   rt20   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt21 rt20   rt21   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt22 rt21   rt22   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt23 rt22   rt23   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt24 rt23   rt24   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt25 rt24   rt25   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt26 rt25   rt26   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt27 rt26   rt27   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt28 rt27   rt28   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRt29 rt28   vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XCt_1 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                  $ 16 pF in eight 2 pF units, 50 us with the 3 MOhm tap
XCt_2 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_3 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_4 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_5 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_6 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_7 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCt_8 vtgt   vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ---------------------------------------------------------------- sense
* 2 MOhm and 0.5 pF, a pole near 120 kHz with the resistor sidewall (dcloop_ac). The tone sees 2 MOhm, 0.5 % of its
* 10 kOhm, and the OTA's gate about 25 mV of the tone. The switch shorts the
* 2 MOhm while go is low, so vsns is at the tone's DC when the loop starts.
XRs1  tone   rs1    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRs2  rs1    rs2    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRs3  rs2    rs3    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRs4  rs3    vsns   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XCs   vsns   vssa   sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6                  $ 0.5 pF
XNs   tone   gon    vsns vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs   tone   go     vsns vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- OTA
* Current-mirror OTA with its output at an eighth of the pair current, gm
* near 0.34 uS. A common tail puts no tail mismatch into the offset, and
* each mirror error enters divided by the pair's gm/ID of about 25, near
* 2 mV of offset in all (1 sigma).
XMa   pa    vsns   st   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 90 nA, weak inversion
XMb   pb    vtgt   st   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMa
XMt_1 st    vbn    t1   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 180 nA, two 1:100 stacks of the unit
XMt_2 t1    vbn    t2   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_3 t2    vbn    t3   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_4 t3    vbn    t4   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_5 t4    vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_6 st    vbn    t6   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_7 t6    vbn    t7   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_8 t7    vbn    t8   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_9 t8    vbn    t9   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt_10 t9   vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads and mirrors, all of one 2/8 unit in stacks of two. A stack holds
* its lower unit near the same drain voltage whatever the upper one sees.
* A diode is four stacks in parallel and an eighth is four units in series.
XMLA_1a pa pa mla1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_1b mla1 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_2a pa pa mla2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_2b mla2 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_3a pa pa mla3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_3b mla3 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_4a pa pa mla4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA_4b mla4 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_1a pb pb mlb1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_1b mlb1 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_2a pb pb mlb2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_2b mlb2 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_3a pb pb mlb3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_3b mlb3 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_4a pb pb mlb4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB_4b mlb4 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_1a na pa mma1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_1b mma1 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_2a na pa mma2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_2b mma2 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_3a na pa mma3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_3b mma3 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_4a na pa mma4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_4b mma4 pa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_1a na na mna1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_1b mna1 na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_2a na na mna2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_2b mna2 na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_3a na na mna3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_3b mna3 na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_4a na na mna4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA_4b mna4 na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoa_1 vtr  na  oa1  vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:8
XMoa_2 oa1  na  oa2  vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoa_3 oa2  na  oa3  vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoa_4 oa3  na  vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob_1 vtr  pb  ob1  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:8
XMob_2 ob1  pb  ob2  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob_3 ob2  pb  ob3  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob_4 ob3  pb  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- integrator and trim
* C_dc sits between the trim gate and vdda, so a supply step leaves the
* trim current alone. gm 0.34 uS against 38 to 46 uS of trim and 32 kOhm
* from mid to the tone cross near 25 kHz with 63 degrees or more.
XCdc  vtr   vdda   sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6                 $ 2.4 pF: 58 degrees at slow with 2.2 pF once the pull rose, 14 to 19 kHz at 4 pF
XMtr  mid   vtr    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one 5 uA PMOS unit of the input bias, into mid

* The fixed pull balances the trim at its preset, so mirror 2 keeps its 60 uA
* and its modulation index. Taking the trim out of mirror 2's diode instead
* raised the amplifier's H2 by 1.5 dB at 52 uA.
* At about 4.5 uA the trim fell to 0.3 uA at ss, 1.62 V and -20 C with res
* low, where samples ran out of range on the side that raises the tone, and
* to 3.5 uA at the fast corner, where the loop crossed at 18.5 kHz. The
* pull is now 1.5 times that.
XMpl_1 mid  vbn    pl   vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 4.5 uA, two 10 uA units in series
XMpl_2 pl   vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpl_3 mid  vbn    pq1  vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 2.2 uA, four units in series
XMpl_4 pq1  vbn    pq2  vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpl_5 pq2  vbn    pq3  vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpl_6 pq3  vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- preset
* caetone_hold presets vtr to vbp and then sets it from the follower's
* current before go.

* ---------------------------------------------------------------- power-down ties
XMx1  vtr   pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage
XMx2  pa    pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3  pb    pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx4  na    pd     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caetone_dcloop
