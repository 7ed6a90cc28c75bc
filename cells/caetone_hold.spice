* ============================================================================
* caetone_hold.spice    Tone hold follower and trim preset
* ============================================================================
.subckt caetone_hold tone vtgt vtr go vbp vbn pd_n vdda vssa

* ---------------------------------------------------------------- control
* All gates are l=0.5: at minimum length they leaked 0.1 uA in power-down at
* the fast corner.
XMpi  pd    pd_n  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd    pd_n  vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold = pd_n and not go, one gate from go
XMh1  hm    pd    vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2  hold  go    hm   vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3  hold  pd    vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh4  hold  go    vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh5  holdn hold  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh6  holdn hold  vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- preset timer
* The logic gives no signal inside the hold, so an RC from pd_n ends the
* preset. The amplifier input charges C1 at up to 50 uA as the bias comes
* up, more than the follower holds, so the trim is kept at vbp until then.
* The preset ends 0.68, 0.85 and 1.06 us after pd_n at the fast, typical
* and slow corners, 0.1 to 0.3 us after the input has settled.
XRd1  pd_n  rd1   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd2  rd1   rd2   vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XRd3  rd2   rc    vssa sky130_fd_pr__res_high_po w=0.35 l=538.75
XCd   rc    vssa  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                    $ 1 pF, 1.5 us with 1.5 MOhm
XMrt  rc    pd    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1  early rc    vdda vdda sky130_fd_pr__pfet_01v8     w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ long, little crowbar current on the slow ramp
XMe2  early rc    vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMl1  late  early vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2  late  early vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* presetn = not (hold and early)
XMp1  presetn hold  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2  presetn early vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3  presetn hold  pm   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4  pm      early vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integn = not (hold and late)
XMi1  integn  hold  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2  integn  late  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3  integn  hold  im   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4  im      late  vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- follower
* Current-mirror OTA with the tone as its only high-impedance node. It is
* sized for about 0.3 mS at the tone, which damps the network while it is
* held. With one 8/1 unit a side and four to the tone the tone rang after
* the input step, and the trim rang with it.
XMt   tl    vbp   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one 5 uA PMOS unit of the input bias
XMts  cs    holdn tl   vdda sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa_1 d1   tone  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ three 8/1 units a side, gm/ID near 16 at 2.5 uA
XMa_2 d1   tone  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa_3 d1   tone  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb_1 d2   vtgt  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XMa
XMb_2 d2   vtgt  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb_3 d2   vtgt  cs   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads and mirrors of one 2/2 NMOS unit and one 4/2 PMOS unit, eight to the
* tone (+-40 uA) and two to the trim
XMda  d1    d1    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdb  d2    d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna_1 p1   d1    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA into the PMOS diode
XMna_2 p1   d1    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpa_1 p1   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa_2 p1   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMso_1 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ source
XMso_2 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_3 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_4 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_5 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_6 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_7 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMso_8 sd   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsq  tone  vgc   sd   vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode, 2.5 uA/um so its gate drop is near XMgf's
XMko_1 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink
XMko_2 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_3 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_4 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_5 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_6 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_7 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMko_8 tone d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- trim copy
* A quarter of the follower's net current integrates on the DC loop's C_dc:
* a follower that sinks from the tone pulls vtr down, which adds trim into
* mid and lowers the tone's DC. A 5 uA step at the tone settles to a tenth
* in 0.2 us with no overshoot. With an eighth it took 0.45 us.
XMsc_1 cp   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsc_2 cp   p1    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkc_1 kc   d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkc_2 kc   d2    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMci  vtr   integn cp  vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drain levels. The copies sit at vtr and the outputs at the tone, 0.5 to
* 0.8 V apart, which left the follower 1 to 2 uA off zero at go. The sink
* copy is cascoded from the pair's source, one gate drop above the tone, and
* the source output from a follower of vbp, one gate drop below vtr.
XMkq  cp    cs    kc   vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgf  vdda  vbp   vgc  vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgs  vgc   hold  gs1  vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1  gs1   vbn   gs2  vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 2.5 uA, two 2/2 units in series
XMg2  gs2   vbn   vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- trim preset
XMpr  vtr   presetn vbp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1.5 kOhm, so vtr follows vbp as the bias settles

* ---------------------------------------------------------------- ties
* Also the release at go: the mirrors are off within 2 ns, so the follower
* takes about 40 fC of the kick, most of it the tone's own capacitance.
XMx1  d1    holdn vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx2  d2    holdn vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx3  p1    hold  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx4  vgc   hold  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx5  cs    holdn vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caetone_hold
