* ============================================================================
* caetone_amp.spice    Maintaining current amplifier, gain 3.5 (0.8 + 0.2 alpha)
* ============================================================================
.subckt caetone_amp in out steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda vssa

* ---------------------------------------------------------------- power-down
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1  vg_reg pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage
XMt2  in   pd   vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3  mid  pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage
XMt5  vcp  pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage
XMt6  ne   pd   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum tie, the tail diode loses its feed in power-down

* ---------------------------------------------------------------- PMOS unit cascode bias
* The 12 units of the input bias sit at vdda less the regulated input, and
* a unit's current rises about 6 %/V above that. Every PMOS unit whose
* current is counted against theirs (both cancellations, replica tail feed)
* is cascoded from vcp, a replica of the input level less one cascode Vsg,
* so it sits at the same source-drain voltage at every corner. Each of
* these cascodes sits in its own well tied to its source. With the wells on
* vdda the body effect put vcp at 0.12 V at the slow corner, where the sink
* below it had no room.
XMir  rin    rin  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ half of XMrg at half its current, so rin sits at in
XMcd  vcp    vcp  rin  rin  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ cascode density, 0.3 uA/um
XMcs  vcp    vbn  csm  vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units of XMrs in series, near half its current
XMcz  csm    vbn  vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- regulated common-gate input
* Every current here is 1.5 times the first cut, so the tone's 21 uA peak
* modulates each mirror by 0.35 instead of 0.5 and its second harmonic
* falls with it.
XMb1a  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 60 uA input bias, 12 PMOS units of 8/2 at 5 uA
XMb1b  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1c  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1d  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1e  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1f  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1g  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1h  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1i  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1j  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1k  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb1l  in     vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcg_1  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ weak inversion, low Vsg for headroom at 1.62 V
XMcg_2  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcg_3  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcg_4  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcg_5  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcg_6  n1 vg_reg in vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrg  vg_reg in     vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ regulation gain stage, wide so that in sits high enough for the input device at the slow corner
XMrs  vg_reg vbn    vssa vssa sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 5 uA sink
* The regulation loop needs no compensation capacitor: it keeps 74 degrees
* of margin without one (reg_ac), and 0.3 pF on vg_reg raised the input
* resistance at the tone from 40 to 140 Ohm.

* ---------------------------------------------------------------- mirror 1
* Regular-threshold unit of 1.5/1.5 (gm/ID near 12), for its lower
* threshold spread. Each group is repeated instances of the unit, since a
* wide device falls in another model bin (a 7.5 um copy carried 1.3 % less
* per um than the 30 um diode). The diode is cascoded like its outputs with
* its gate taken above the cascode, so every drain of the group sits at the
* same voltage, about 0.15 V under the gate, which leaves mid room for XMk1
* at the slow corner.
XMd1a  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 60 uA diode, 20 units
XMd1b  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1c  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1d  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1e  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1f  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1g  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1h  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1i  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1j  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1k  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1l  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1m  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1n  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1o  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1p  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1q  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1r  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1s  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1t  d1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1a  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ main 0.8, 16 units
XMm1b  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1c  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1d  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1e  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1f  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1g  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1h  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1i  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1j  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1k  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1l  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1m  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1n  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1o  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMm1p  m1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs1a  steer  n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ steer 0.2, 4 units
XMs1b  steer  n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs1c  steer  n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs1d  steer  n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr1a  r1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ rectifier copy 0.25, 5 units
XMr1b  r1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr1c  r1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr1d  r1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr1e  r1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc1a  c1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ comparator copy 0.25, 5 units
XMc1b  c1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc1c  c1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc1d  c1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc1e  c1c    n1   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---------------------------------------------------------------- mirror 1 cascodes
* Without the cascode on the main output the swing of mid on its drain gave
* -45 dBc of second harmonic.
XMkd_1  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 20 units of 1.5/0.5 at 2 uA/um, as every cascode of the group
XMkd_2  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_3  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_4  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_5  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_6  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_7  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_8  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_9  n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_10 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_11 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_12 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_13 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_14 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_15 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_16 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_17 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_18 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_19 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkd_20 n1 vcn d1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_1  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 16 units
XMk1_2  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_3  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_4  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_5  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_6  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_7  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_8  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_9  mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_10 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_11 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_12 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_13 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_14 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_15 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1_16 mid vcn m1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkr_1  i_rect vcn r1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 5 units
XMkr_2  i_rect vcn r1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkr_3  i_rect vcn r1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkr_4  i_rect vcn r1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkr_5  i_rect vcn r1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkc_1  i_cmp vcn c1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 5 units
XMkc_2  i_cmp vcn c1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkc_3  i_cmp vcn c1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkc_4  i_cmp vcn c1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkc_5  i_cmp vcn c1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---------------------------------------------------------------- mirror 1 cascode bias
XMqp  vcn    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ about 2.5 uA, half a PMOS unit
XMq1  vcn    vcn  qm   vssa sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ cascode density
XMq2  qm     qm   vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ low-threshold, about 0.15 V below the mirror 1 gate at every corner
XMt4  vcn    pd   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum tie, the stack is off in power-down

* ---------------------------------------------------------------- DC cancellation
* Three PMOS units each, exactly the DC of a five-unit copy of the 12-unit
* input bias, held at the input bias's own drain voltage by cascodes on vcp.
XMr2a  r2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 15 uA, 3 units
XMr2b  r2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2c  r2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrc  i_rect   vcp r2c  r2c  sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ cascode, 0.3 uA/um like XMcd
XMc2a  c2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 15 uA, 3 units
XMc2b  c2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2c  c2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcc  i_cmp    vcp c2c  c2c  sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ cascode, 0.3 uA/um like XMcd

* ---------------------------------------------------------------- replica tail
* The replica pair's tail must equal the steer current's DC, 2.4 PMOS units
* through mirror 1. One cascoded PMOS unit feeds a five-unit diode of the
* mirror 1 unit, and twelve units of it sink the tail.
XMf2a  f2c    vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA, 1 unit
XMfc  ne       vcp f2c  f2c  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode, 0.3 uA/um like XMcd
XMe1a  e1c    ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ DC-only diode, 5 units
XMe1b  e1c    ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMe1c  e1c    ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMe1d  e1c    ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMe1e  e1c    ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMke_1  ne vcn e1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 5 cascode units, drain near d1c
XMke_2  ne vcn e1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMke_3  ne vcn e1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMke_4  ne vcn e1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMke_5  ne vcn e1c vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsda  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ replica tail, 12 units
XMsdb  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdc  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdd  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsde  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdf  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdg  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdh  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdi  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdj  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdk  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsdl  steer_dc ne   vssa vssa sky130_fd_pr__nfet_01v8     w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---------------------------------------------------------------- mirror 2
* Wide-swing cascode on a PMOS unit of 12/0.5. At ff and 85 C the cascodes
* at 30 uA a unit left no room at 1.62 V: the output device reached triode
* at the tone crest and the input cascode sat deep in triode. Each cascode is
* now two 12/1 units, so its overdrive falls by about 0.1 V and both main
* devices keep about 0.1 V above saturation at every corner.
XMd2_1  a1 mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 60 uA input, 2 units
XMd2_2  a1 mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdc_1  mid vbpc a1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ input cascode, 4 units at the output cascode's density
XMdc_2  mid vbpc a1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdc_3  mid vbpc a1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdc_4  mid vbpc a1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_1  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ gain 3.5, 7 units: K at vpre fell to 2.85 at 3.24 once mirror 1 was cascoded
XMo2_2  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_3  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_4  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_5  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_6  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo2_7  casc mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_1  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 14 units at l=1: at l=0.35 the tone swung its source and gave -43 dBc of H2
XMoc_2  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_3  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_4  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_5  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_6  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_7  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_8  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_9  out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_10 out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_11 out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_12 out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_13 out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMoc_14 out vbpc casc vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsk_1  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 150 uA DC sink, 15 units of the 4/2 vbn reference: 210 uA less 150 uA in 10 kOhm sets the tone DC near 0.62 V
XMsk_2  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_3  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_4  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_5  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_6  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_7  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_8  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_9  out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_10 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_11 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_12 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_13 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_14 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk_15 out vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends caetone_amp
