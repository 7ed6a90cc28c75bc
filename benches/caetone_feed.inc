* ============================================================================
* caetone_feed.inc    Bench feeds of ibias and vref
* ============================================================================
* ibias: 10 uA with 10 MOhm in parallel into a kit PMOS mirror on vsup, so a
* cut pin stops at the supply instead of being driven to 100 V. vref: 0.9 V
* through 10 kOhm. vsup is the bench's own supply, kept apart from vdda so
* that the current of the analog blocks is read alone.
.subckt caetone_feed ibias vref vsup vref_v=0.9
Iref   bref 0 10u
Rref   bref 0 10meg
XMb1   bref  bref vsup vsup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, so the copy follows the pin voltage little
XMb2   ibias bref vsup vsup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vvref  vrefs 0 {vref_v}
Rvref  vrefs vref 10k
.ends caetone_feed
