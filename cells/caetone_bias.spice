* ============================================================================
* caetone_bias.spice    Reference mirrors, divider gate bias and preset replica
* ============================================================================
.subckt caetone_bias ibias pd_n vbp vbn vbpc vb_div vpre vdda vssa

* ---------------------------------------------------------------- power-down
* inverter for the active-high rail ties
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- reference
* The pin is cut in power-down so that the external source stops at vdda
* instead of pushing charge into the tree.
XMcut ibias pd_n nref vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref nref  nref vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit 10 uA, moderate inversion
XMrt  vbn   pd_n nref vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrn  vbn   pd   vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- PMOS gate bias
* The feed's drain sits at vbp, so a single unit followed vbp over the
* corners and moved the tone DC from 0.58 to 0.69 V. In series pairs the
* lower device holds about 60 mV. Each pair carries about 10 % less than its
* unit, and the feed's and the diode's shortfalls cancel in every copy of vbp.
XMn1_1 vbp   vbn  nf1a vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 10 uA, one 4/2 unit in 2 by 2
XMn1_2 nf1a  vbn  vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1_3 vbp   vbn  nf1b vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1_4 nf1b  vbn  vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd_a1 pda  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ two 8/2 units in 2 by 4
XMpd_a2 vbp  vbp  pda  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_b1 pdb  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_b2 vbp  vbp  pdb  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_c1 pdc  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_c2 vbp  vbp  pdc  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_d1 pdd  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd_d2 vbp  vbp  pdd  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpt  vbp   pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage

* ---------------------------------------------------------------- mirror 2 cascode bias
* At ff and 85 C the low-threshold main devices leave no wide-swing window,
* and the input cascode of mirror 2 sinks into triode with its channel
* charge on mid. The diode runs at about four times the cascodes' density,
* so part of the drop follows their overdrive, and 20 kOhm adds a floor for
* the ss corner, where the devices sit near weak inversion. The 40 kOhm drop
* at 10 uA that it replaces left the least room at ff with res low.
XMn2_1 vbpc  vbn  npc  vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ about 4.5 uA, one 4/2 unit in 2 by 1
XMn2_2 npc   vbn  vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpc  vdda  pcs  vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=84.72                 $ 20 kOhm, two R1 units in length
XMpc  vbpc  vbpc pcs  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 3.6 times the cascodes' current density, swept from 2/2 to 2/5 with and without the resistor
XMct  vbpc  pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage

* ---------------------------------------------------------------- divider gate bias
* Tracks the mirror 2 diode (same density), 0.1 V lower so the pair stays
* saturated. The branch runs at half a unit, with the diode and the sink as
* series pairs so that vb_div stays within 6 mV of the full-unit branch.
* Its impedance doubles with it, so the steer node's swing coupled onto
* vb_div would raise the divider's ripple at the tone. The MIM capacitor
* holds it to the level of the full-unit branch.
XMpm_1 pma   pmid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4/0.5 unit in 2 by 1, about 4.5 uA
XMpm_2 pmid  pmid pma  vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRvb  pmid  vb_div vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=84.72              $ 20 kOhm, two R1 units, 0.09 V at 4.5 uA
XMn3_1 vb_div vbn  n3   vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ one 4/2 unit in 2 by 1
XMn3_2 n3    vbn  vssa vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCvb  vb_div vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22                              $ 1 pF, on vdda as vb_div follows it
* Tied high in power-down: tied low, it drew 100 uA through the diode and resistor.
XMvt  vb_div pd_n vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long regular PMOS tie, low leakage

* ---------------------------------------------------------------- preset replica
* Pair scaled from the divider (10 uA tail against 8 uA). 4 uA forced into the
* diode side gives alpha = 0.4. The loop settles near alpha = 0.6 at the slow
* corner, 0.45 at typical and 0.22 at the fast one (wake, final vctl against
* vb_div), because the gain at full alpha rises from slow to fast, so 0.4 sits
* in the middle. At 0.6 the start overshot to twice the amplitude at fast.
XMra  vpre  vpre   rtail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6   $ same L and density as the divider pair
XMrb  vdda  vb_div rtail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6   $ same L and density as the divider pair
XMrs  rtail vbn    vssa  vssa sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrp  vpre  vbp    vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38   $ 4 uA, 0.4 of the bias diode, sets alpha = 0.4
XMrv  vpre  pd     vssa  vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- estimated wire loads
Cw1 vbn  vssa 20f
Cw2 vbp  vdda 20f
Cw3 vpre vssa 20f
.ends caetone_bias
