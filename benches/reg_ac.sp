Caetone reg_ac: input regulation loop of the amplifier, opened by two injections
* ============================================================================
* reg_ac.sp    Phase margin of the amplifier's input regulation loop
* ============================================================================
* The loop runs from in through the regulation stage to vg_reg and back
* through the gate of the common-gate device, and both nodes lie on one
* net each inside the cell, so no source can be put in series. A unit AC
* current is injected at in and then at vg_reg, and the two-node impedance
* matrix is inverted in the control block. The return ratio of the coupling
* between the nodes, T = -y12 y21 / (y11 y22), is the loop gain, and its
* denominator 1 + T carries every pole of the loop. The operating point is
* the closed loop's, so the break moves no bias.

* ---------------------------------------------------------------- supply and enable
Vdda   vdda 0 {vdd}
Vpd    pd_n 0 {vdd}

* ---------------------------------------------------------------- bias feeds
* Diodes at the densities of the bias cell, each on a 10 uA bench source.
Ibn    vdda vbn 10u
XMbn   vbn  vbn  0    0    sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibp    vbp  0   10u
XMbp1  vbp  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbp2  vbp  vbp  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibc    vbpc 0   4.5u
Rbc    vdda pcs 20k
XMbc   vbpc vbpc pcs  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- amplifier and its loads
* The divider's share of mid is a 12 uA sink, its pair sources are held at
* their operating voltage, and the copies end on the rectifier and
* comparator input level.
Xamp   in out steer steer_dc mid i_rect i_cmp vbp vbn vbpc pd_n vdda 0 caetone_amp
Imid   mid 0 12u
Vst    steer 0 0.45
Vsd    steer_dc 0 0.45
Vrect  i_rect 0 1.0
Vcmp   i_cmp 0 1.0
Rout   out 0 10k
Cout   out 0 9p
Rser   in ser 10k
Cser   ser 0 8p

* ---------------------------------------------------------------- injections
Iin    0 in         DC 0 AC 1
Ireg   0 xamp.vg_reg DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 100k 10g
let z11 = v(in)
let z21 = v(xamp.vg_reg)
alter @Iin[acmag] = 0
alter @Ireg[acmag] = 1
ac dec 50 100k 10g
let z12 = v(in)
let z22 = v(xamp.vg_reg)
let z11 = ac1.z11
let z21 = ac1.z21

* ---------------------------------------------------------------- input impedance at the tone
let zin_mag = mag(z11)
let zin_re  = real(z11)
meas ac zin_ohm find zin_mag at=2e6
meas ac rin_ohm find zin_re at=2e6

* ---------------------------------------------------------------- two-node admittances and loop gain
let det = z11*z22 - z12*z21
let y11 = z22/det
let y22 = z11/det
let y12 = -z12/det
let y21 = -z21/det
let loop = -y12*y21/(y11*y22)
let mag  = db(loop)
let ph   = 180/pi*cph(loop)
meas ac dc_gain_db find mag at=100k
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find ph at=f_unity
let pm_deg = 180 + ph_unity
print pm_deg
wrdata reg_ac.txt mag ph
quit
.endc
.end
