* ============================================================================
* caetone_cmp.spice    Current comparator squaring the series-branch copy
* ============================================================================
.subckt caetone_cmp i_cmp osc vbp vbn pd_n vdda vssa

* ---------------------------------------------------------------- power-down
XMpi  pd   pd_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni  pd   pd_n vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1  z    pd   vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2  i_cmp pd  vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- starved gain stage
* Current-limited inverter, so the input that sits off its trip point draws
* no crowbar current.
XMsp  sp    vbp   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 2 uA
XMap  z     i_cmp sp   vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan  z     i_cmp sn   vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn  sn    vbn   vssa vssa sky130_fd_pr__nfet_01v8     w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18     $ 2 uA

* ---------------------------------------------------------------- input clamp
* Class-B followers return the input current and hold the input within a
* few hundred millivolts, so mirror 1 sees almost no swing.
XMfn  vdda  z     i_cmp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfp  vssa  z     i_cmp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- output buffer
* Regular-threshold PMOS: the low-threshold ones leaked 0.7 uA in power-down
* at the fast corner.
XMo1p zb    z     vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regular threshold for power-down leakage
XMo1n zb    z     vssa vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo2p osc   zb    vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the first stage, drives the kit inverter
XMo2n osc   zb    vssa vssa sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caetone_cmp
