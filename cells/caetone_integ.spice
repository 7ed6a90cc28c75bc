* ============================================================================
* caetone_integ.spice    Degenerated 5T OTA integrator with preset and clamp
* ============================================================================
.subckt caetone_integ vrect vref vctl vpre go vbn pd_n vdda vssa

* ---------------------------------------------------------------- control
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpg  gon  go   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMng  gon  go   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- ripple filter
* The 4 MHz ripple on vrect is too fast for the OTA's source nodes, which the
* degeneration resistor loads, so the pair rectified it and read near the
* ripple's crest. A pole at 1 MHz ahead of the gate cuts the ripple four
* times. At 500 kHz it cost the amplitude loop enough phase to overshoot
* 35 % after a step.
XRf1  vrect  rf1    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf2  rf1    rf2    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf3  rf2    rf3    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf4  rf3    rf4    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf5  rf4    rf5    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf6  rf5    rf6    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf7  rf6    rf7    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf8  rf7    rf8    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf9  rf8    rf9    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRf10 rf9    vflt   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XCf   vflt   vssa   sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13                 $ 1.6 pF with 100 kOhm, 1 MHz

* ---------------------------------------------------------------- OTA
* Split tail of 90 nA a side with 8.4 MOhm between the sources, which sets
* gm near 0.18 uS. A current error of either tail or load reads as offset
* through that gm, so the tails are long and the load is degenerated.
XMa   oa    vref   sa   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 x 4 um, 1.4 mV of offset
XMb   vint  vflt   sb   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMa

* Degeneration in 16 pieces. Drawn as one, the kit lumps its 1.3 pF of
* sidewall at the sources and the pair passed the 4 MHz ripple at 2.6 uS.
XRd1  sa     rd1    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd2  rd1    rd2    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd3  rd2    rd3    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd4  rd3    rd4    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd5  rd4    rd5    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd6  rd5    rd6    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd7  rd6    rd7    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd8  rd7    rd8    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd9  rd8    rd9    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd10 rd9    rd10   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd11 rd10   rd11   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd12 rd11   rd12   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd13 rd12   rd13   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd14 rd13   rd14   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd15 rd14   rd15   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd16 rd15   sb     vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
* Lead across the inner 14 pieces, in place of the one that the lumped
* capacitance gave: zero near 150 kHz, flat at 2.3 times gm from 400 kHz.
XCd   rd1   rd15   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                        $ 0.1 pF, same phase at 130 kHz as before

* Diodes across the degeneration conduct only for errors above about 0.3 V.
* They add current after a start that lands far from the set point and leave
* the envelope step alone. Wider ones gained nothing at the fast corner.
XMda  sa    sa     sb   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdb  sb    sb     sa   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails
XMta1 sa    vbn    ta1   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 90 nA, 1:100 of the unit in five l=10 pieces
XMta2 ta1   vbn    ta2   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMta3 ta2   vbn    ta3   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMta4 ta3   vbn    ta4   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMta5 ta4   vbn    vssa  vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb1 sb    vbn    tb1   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMta1
XMtb2 tb1   vbn    tb2   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb3 tb2   vbn    tb3   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb4 tb3   vbn    tb4   vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb5 tb4   vbn    vssa  vssa sky130_fd_pr__nfet_01v8     w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load with 2.5 MOhm in each source (0.22 V), so its current error is its
* threshold error over about 3 MOhm. The MIM bypass keeps the mirror pole near
* 1 MHz, since undegenerated at AC it cost the loop 5 degrees at 130 kHz.
XMla  oa    oa     lsa  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 64 um2, 2.5 mV between the pair
XMlb  vint  oa     lsb  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMla
XRsa1  vdda   rsa1   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsa2  rsa1   rsa2   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsa3  rsa2   rsa3   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsa4  rsa3   lsa    vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsb1  vdda   rsb1   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsb2  rsb1   rsb2   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsb3  rsb2   rsb3   vssa sky130_fd_pr__res_high_po w=0.35 l=642
XRsb4  rsb3   lsb    vssa sky130_fd_pr__res_high_po w=0.35 l=642
XCsa  lsa   vdda   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                 $ 2 pF
XCsb  lsb   vdda   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                 $ matches XCsa

* ---------------------------------------------------------------- loop filter
* R_z of 24 units. At 20 the step overshot 19.9 % at typical. At 28, with
* the ripple filter at 1.5 MHz, it overshot 11.5 % but THD fell by 1.8 dB.
XCp   vint  vssa   sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6                 $ 0.5 pF: 0.2 pF left 4.3 mV at the tone on vctl, 0.7 pF cost phase
XRz1  vint   rz1    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz2  rz1    rz2    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz3  rz2    rz3    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz4  rz3    rz4    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz5  rz4    rz5    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz6  rz5    rz6    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz7  rz6    rz7    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz8  rz7    rz8    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz9  rz8    rz9    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz10 rz9    rz10   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz11 rz10   rz11   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz12 rz11   rz12   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz13 rz12   rz13   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz14 rz13   rz14   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz15 rz14   rz15   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz16 rz15   rz16   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz17 rz16   rz17   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz18 rz17   rz18   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz19 rz18   rz19   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz20 rz19   rz20   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz21 rz20   rz21   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz22 rz21   rz22   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz23 rz22   rz23   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRz24 rz23   vc     vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XCi   vc    vssa   sky130_fd_pr__cap_mim_m3_1 w=111.7 l=111.7               $ 25 pF, zero near 27 kHz with 240 kOhm

* ---------------------------------------------------------------- preset buffer
* Enabled only during the hold. 80 uA slews 25 pF to vpre in 0.4 us. At 40 uA
* a bias edge 0.5 us late left C_int 38 mV short of vpre at typical, the
* kicked tone died away and the wake took 31 us.
XMba  bo    vpre   bt   vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide, so the tail keeps 0.12 V at the slow corner
XMbb  vpb   vpb    bt   vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbl  bo    bo     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ l=1: at 0.5 the pair leaked 0.12 uA in power-down at the fast corner
XMbm  vpb   bo     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ matches XMbl
XMbt  bt    vbn    be1  vssa sky130_fd_pr__nfet_01v8     w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 80 uA
XMe1  be1   pd_n   be2  vssa sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe2  be2   gon    vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- preset switches
* Both ends of R_z go to vpre while go is low, so C_int starts charged.
XNp1  vpb   gon    vint vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, faces vint
XPp1  vpb   go     vint vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, faces vint
XNp2  vpb   gon    vc   vssa sky130_fd_pr__nfet_01v8     w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 3 kOhm with 25 pF; at 16/0.5 C_int ended a 1.0 us hold 38 mV short at typical
XPp2  vpb   go     vc   vdda sky130_fd_pr__pfet_01v8     w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ as XNp2

* ---------------------------------------------------------------- divider gate
* The divider gate follows vint through the hold, so K is at its preset
* when go comes. Held low from go, the gate slewed from 0 to vpre over
* 0.5 us after the kick and the tone decayed to 40 % of its set amplitude.
XNg   vint  pd_n   vg   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPg   vint  pd     vg   vdda sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNh   vg    pd     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low leakage on vg
XNk   vctl  pd     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds vctl while the buffer is unbiased

* ---------------------------------------------------------------- gate buffer
* Unity-gain buffer between the loop filter and the divider gate. Behind R_z
* alone the gate saw about 190 kOhm at 2 MHz and picked up 7 mV of the
* divider's source swing. A capacitor that did the same cost the loop phase.
XMga  gd    vg     gt   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA, gm near 70 uS, so about 14 kOhm at the gate
XMgb  vctl  vctl   gt   vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMga
XMgl  gd    gd     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ l=1 keeps the systematic offset near 1 mV
XMgm  vctl  gd     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches XMgl
XMgt  gt    vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one 10 uA unit

* ---------------------------------------------------------------- start boost
* For about 5 us after go, vctl (a buffered copy of vint) also drives C_int
* through half of R_z. The integral then runs three times as fast while the
* proportional path through R_z is unchanged. The preset is a DC replica and
* cannot know the gain that holds 300 mV. It lands 19 mV low at the slow
* corner and 22 mV high at the fast one, which the loop alone took 10 us or
* more to take up once the kick started the tone near its set amplitude.
XRb1  vctl   rb1    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36                 $ 120 kOhm, half of R_z: the integral runs three times as fast
XRb2  rb1    rb2    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb3  rb2    rb3    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb4  rb3    rb4    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb5  rb4    rb5    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb6  rb5    rb6    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb7  rb6    rb7    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb8  rb7    rb8    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb9  rb8    rb9    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb10 rb9    rb10   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb11 rb10   rb11   vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XRb12 rb11   rbx    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36
XNb   rbx   boost  vc   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kOhm against 120 kOhm
XPb   rbx   boostn vc   vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XNb

* window, go and not (rw high)
XRw1 go    rw1   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75   $ 4.5 MOhm in nine pieces
XRw2 rw1   rw2   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw3 rw2   rw3   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw4 rw3   rw4   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw5 rw4   rw5   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw6 rw5   rw6   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw7 rw6   rw7   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw8 rw7   rw8   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRw9 rw8   rw    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XCw   rw    vssa   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                 $ 2 pF, 9 us with 4.5 MOhm; XMw1 trips near 0.4 vdda, 4.9 us after go at typical
XMwr  rw    gon    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties C_w while go is low
XMw1  wn    rw     vdda vdda sky130_fd_pr__pfet_01v8     w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ long, little crowbar current on the slow ramp
XMw2  wn    rw     vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw3  boostn go    vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw4  boostn wn    vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw5  boostn go    wm   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw6  wm    wn     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw7  boost boostn vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw8  boost boostn vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- clamp
* One low threshold either side of vpre. At the settled vctl, within 72 mV of
* vpre at every corner, they pass at most 0.7 nA (fast corner).
XMcn  vint  vint   vpre vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp  vint  vint   vpre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- power-down ties
* Long regular-threshold devices on every node of the OTA and the loop
* filter. A short low-threshold tie on oa leaked 120 nA at the fast corner,
* half the OTA's tail, and moved its balance point by 0.4 V.
XMt1  vint  pd     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low leakage
XMt2  vc    pd     vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low leakage on C_int
XMt3  oa    pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS, leaked 120 nA when short
XMt4  bo    pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie
XMt5  gd    pd_n   vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie
.ends caetone_integ
