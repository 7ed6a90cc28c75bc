* ============================================================================
* caetone_cmp.spice    Current comparator squaring the series-branch copy
* ============================================================================
.subckt caetone_cmp i_cmp osc vbn pd_n vdda vssa

* ---------------------------------------------------------------- power-down
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1  z    pd   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2  i_cmp pd  vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- starved gain stage
* Current-limited inverter, so the input that sits off its trip point draws
* no crowbar current. The source can carry more than the sink at every
* corner, so the trip is always where the PMOS input carries the sink's
* current. With equal limits the two overlapped over most of the supply,
* and the trip wandered in that band from one corner to the next.
* The sources hang on pd, not on vbp. Copies on vbp swung between triode
* and saturation at every edge and kicked vbp, which carries the
* amplifier's input bias, and the tone's H3 rose by up to 20 dB.
XMsp   sp   pd    vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 1.9 to 3.6 uA at 0.3 V
XMap   z    i_cmp sp   vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ trip 0.35 to 0.65 V under vdda
XMan   z    i_cmp sn   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn   sn   vbn   vssa vssa sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ 1.3 to 1.8 uA, small gate for little kick

* ---------------------------------------------------------------- input clamp
* Class-B followers return the input current and hold the input within a
* few hundred millivolts, so mirror 1 sees almost no swing.
XMfn   vdda z     i_cmp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfp   vssa z     i_cmp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- replica stage
* A copy of the gain stage has the trip at which i_cmp rests, so it squares
* z at every corner. A plain inverter's trip lay below the whole swing of z
* at the fast corner.
XMrp   rp   pd    vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ copy of XMsp
XMrap  zr   z     rp   vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ copy of XMap
XMran  zr   z     rn   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ copy of XMan
XMrn   rn   vbn   vssa vssa sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ copy of XMsn
XMrt   zr   pd_n  vdda vdda sky130_fd_pr__pfet_01v8     w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holds osc low in power-down, long for low leakage when off

* ---------------------------------------------------------------- output inverter
* Regular-threshold PMOS: the low-threshold one leaked 0.7 uA in power-down
* at the fast corner.
XMop   osc  zr    vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the kit inverter
XMon   osc  zr    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caetone_cmp
