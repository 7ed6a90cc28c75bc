* ============================================================================
* caetone_wien.spice    Wien network with 5-bit binary capacitor banks
* ============================================================================
.subckt caetone_wien out in c0 c1 c2 c3 c4 kick vdda vssa

* ---------------------------------------------------------------- series branch
XR1   out   na    vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=42.36                 $ 10 kOhm
XC1   na    in    sky130_fd_pr__cap_mim_m3_1 w=53.52 l=53.52                  $ 5.76 pF, 0.72 of C1 nominal

* C1 bank, switched at the amplifier input where the swing is a few mV.
* The input sits 0.85 V up at the slow corner, where regular-threshold
* switches of a quarter this width left the loop 10 % short of gain.
XC1b0 na    s0    sky130_fd_pr__cap_mim_m3_1 w=9.42  l=9.42                   $ 0.183 pF LSB, 2.29 % of 8 pF
XC1b1 na    s1    sky130_fd_pr__cap_mim_m3_1 w=13.39 l=13.39
XC1b2 na    s2    sky130_fd_pr__cap_mim_m3_1 w=18.99 l=18.99
XC1b3 na    s3    sky130_fd_pr__cap_mim_m3_1 w=26.92 l=26.92
XC1b4 na    s4    sky130_fd_pr__cap_mim_m3_1 w=38.13 l=38.13
XNs0  s0 c0  in vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ LSB switch, binary with the bank
XPs0  s0 c0n in vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ LSB switch, binary with the bank
XNs1  s1 c1  in vssa sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ binary
XPs1  s1 c1n in vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ binary
XNs2  s2 c2  in vssa sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ binary
XPs2  s2 c2n in vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ binary
XNs3  s3 c3  in vssa sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ binary
XPs3  s3 c3n in vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6   $ binary
XNs4  s4 c4  in vssa sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ MSB, low on-resistance against 2.9 pF
XPs4  s4 c4n in vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=1 ad=37.12 as=37.12 pd=256.6 ps=256.6   $ MSB, low on-resistance against 2.9 pF

* ---------------------------------------------------------------- shunt branch
* C2 equals C1 at every code once the 1 pF load, the kick capacitor and the
* estimated wiring at out are counted.
XR2   out   vssa  vssa sky130_fd_pr__res_high_po_1p41 w=1.41 l=53.57                 $ 12.58 kOhm, 10 kOhm with the 50 kOhm load and the 2 MOhm DC sense
XC2   out   vssa  sky130_fd_pr__cap_mim_m3_1 w=38.68 l=38.68                  $ 3.01 pF, 0.05 pF less for the DC sense resistor at out
XC2b0 out   t0    sky130_fd_pr__cap_mim_m3_1 w=9.42  l=9.42
XC2b1 out   t1    sky130_fd_pr__cap_mim_m3_1 w=13.39 l=13.39
XC2b2 out   t2    sky130_fd_pr__cap_mim_m3_1 w=18.99 l=18.99
XC2b3 out   t3    sky130_fd_pr__cap_mim_m3_1 w=26.92 l=26.92
XC2b4 out   t4    sky130_fd_pr__cap_mim_m3_1 w=38.13 l=38.13
XNt0  t0 c0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNt1  t1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNt2  t2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNt3  t3 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNt4  t4 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- switch drivers
XIp0  c0n c0 vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn0  c0n c0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp1  c1n c1 vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn1  c1n c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp2  c2n c2 vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn2  c2n c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp3  c3n c3 vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn3  c3n c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIp4  c4n c4 vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn4  c4n c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- kick
* kick is driven from go, so the tone steps once, up, when the hold lets
* go. The logic's 50 ns kick pulse stepped it up and back down, and the two
* edges mostly cancelled. The grounded part keeps C2 equal to C1.
* The plate is driven from vdda through two inverters, so ripple on the
* logic supply does not reach the tone through it.
XKp1  kb    kick  vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, it drives only the second stage
XKn1  kb    kick  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKp2  kp    kb    vdda vdda sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ edge near 2 ns into 1.1 pF
XKn2  kp    kb    vssa vssa sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCk   kp    out   sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4                    $ 1.1 pF, a first swing of 108 % of the set amplitude at typical
XCkg  out   vssa  sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1                    $ 0.4 pF, the rest of the 1.5 pF that C2 counts
.ends caetone_wien
