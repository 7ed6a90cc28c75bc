==================================
Caetone design notes
==================================

1 Purpose
=========

These notes keep every design failure met while the first-cut transistors
were built, with its cause and its fix. Each figure names the run that gave
it. Runs named ``dev_BENCH_CORNER`` were made with ``signoff sim`` on a copy of
``signoff/caetone.toml`` while designing, one bench at one corner, and are not
kept. The table of results in the README gives the figures of the last full
sign-off run.

2 Sizing against the plan
=========================

The plan's budgets were the starting values. The transistors disagreed with
them in the places below.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Quantity
     - Plan
     - Transistors
   * - Mirror 2 gain
     - 3.24
     - 3.52. With mirror 1 cascoded the gain at vpre fell to 2.85 (loop_ac at
       typical), because the plan's figure had counted on no loss.
   * - Preset alpha
     - 0.784
     - 0.6. The gain at full alpha runs from 3.33 (slow) to 3.53 (fast), so
       0.784 put K at 3.37 at the fast corner and the tone clipped at start.
   * - R_out
     - about 27 R1
     - 29 R1, centred on 300 mV at typical once the rectifier mirrors and
       the OTA's ripple filter were in.
   * - Default code
     - the code for 2.000 MHz
     - 11. The banks give 0.72 of C1 nominal at code 0 with 2.29 % steps, and
       the amplifier's phase lifts the tone, so code 11 gives 2.002 MHz.
   * - Mirror 2 headroom
     - 0.2 V on each main device
     - 0.4 V. See 3.3.
   * - OTA tail
     - 0.1 uA
     - 0.25 uA a side. See 3.8.
   * - Input resistance at 2 MHz
     - at most 100 Ohm
     - 140 Ohm with the regulation loop compensated, 40 Ohm without.
       Listed in the review table.

3 Failures, causes and fixes
============================

3.1 Mirror copies and their DC cancellation
-------------------------------------------

In the first sizing, mirror 1 and the PMOS units that cancel the DC of its
copies were short, and the copy and its cancellation differed by several
percent, so the rectifier saw a DC current. Mirror 1 moved to L = 1 and the
PMOS units to L = 2. The cancelling PMOS of the rectifier copy is also 5 %
wide, centred in simulation (loop_ac operating point at typical, 0.06 mV left
on vrect). Before that centring, a residual 0.57 uA made the two rectified
halves unequal and put a 2 MHz ripple on vctl.

3.2 Kit binning at long length
------------------------------

A 42 um device fell outside the kit's model bins. Lengths were kept at or
below 20 um.

3.3 Mirror 2 at the edge of saturation
--------------------------------------

With 0.2 V across its main devices, the output device of mirror 2 came close
to triode as the tone swung the cascode source, and the amplifier alone gave
-31 dBc of second harmonic for a 20 uA input (open-loop transient in the
loop_ac arrangement). A 40 kOhm drop in the cascode bias gives 0.4 V and
-42 dBc. (The first mirror 2 was a plain cascode whose bias starved the main
devices, and it became a wide-swing cascode before this.) The cascodes at
L = 1 instead of 0.35 raise the output resistance
and give -50 dBc. A cascode on the main output of mirror 1, biased from a
replica stack, removed the -45 dBc that the swing of mid produced there.

3.4 Regulation amplifier and the input node
-------------------------------------------

In the first sizing a regulation device that was too wide put the input node
at 1.5 V, with no headroom left for the input bias device. After it was
narrowed, the opposite failure appeared at ss, 1.62 V and -20 C. The input
node sat at 0.85 V and the input device needed 0.74 V of gate drive, so the
regulation stage sat at its lower rail and the input resistance rose to
505 Ohm. A regulation device four times wider than that lifts the input node
to 0.93 V and gives 134 Ohm.

3.5 Mirror 1 cascode bias from vbpc
-----------------------------------

The first mirror 1 cascode shared vbpc. At the slow corner vbpc fell to
0.50 V and the main output of mirror 1 collapsed (loop gain -26 dB in loop_ac
at slow). The cascode gate now comes from a two-diode stack fed by a quarter
PMOS unit.

3.6 Capacitor bank switches at the slow corner
----------------------------------------------

The C1 bank switches sit at the amplifier input, 0.85 V above ground at the
slow corner. Regular-threshold switches left the network's return at 0.296
of the output current instead of one third, so the loop could not reach K = 3.
The switches are now low-threshold and four times wider, which gives 0.331.

3.7 The OTA read the crest of the ripple
----------------------------------------

The degeneration resistor of the OTA loads its source nodes, so they could
not follow the 4 MHz ripple on vrect. The input device then rectified the
ripple, and a ripple of +-0.2 V moved the OTA's output by 20 nA, as a DC shift
of 0.12 V would. A pole at 500 kHz (100 kOhm and 3.2 pF) ahead of the gate
cuts the ripple eight times. The first R_out of 23 units had been centred
while this error was present.

3.8 Leakage into the integrator at the fast corner
-------------------------------------------------

A short low-threshold PMOS tie on the OTA's diode node leaked 120 nA at the
fast corner, half the tail, and moved the OTA's balance point from 0.9 to
0.51 V (DC sweep of the integrator alone). The tone then settled at 152 mV.
Every tie on the OTA and loop-filter nodes is now a long regular-threshold
device, and the tails carry 0.25 uA a side, which lets the loop pull vctl
about 10 mV/us instead of 2.4 mV/us.

3.9 Rectifier output mirrors
----------------------------

At L = 1 the rectifier's output mirrors read 12 % high at typical and 21 %
high at the fast corner, because diode and copy sit at very different drain
voltages. At L = 4 the error is -2 to +4 % over the corners. The PMOS copy of
the two-mirror half is 3 % narrow to balance the halves at typical.

3.10 Rectifier quiescent current
--------------------------------

A low-threshold PMOS conveyor ran the rectifier in class AB with 4.5 uA of
quiescent current, which alone put vrect above vref. The conveyor is now a
regular-threshold PMOS, and the crossover is class B.

3.11 Power-down leakage
-----------------------

In power-down, vb_div was tied low, which drew 100 uA through the divider
bias diode and its 10 kOhm (pd at fast: 106 uA). It is now tied high. The
comparator's output buffer used low-threshold PMOS devices that leaked 0.7 uA
at the fast corner. They are now regular-threshold. pd at fast then reads
0.51 uA.

3.12 A slow-corner model fault
------------------------------

The ss model of ``nfet_01v8`` at w = 0.42 um and L between 8 and 20 um turns
invalid at low drain-source voltage, and the operating point failed with NaN.
No device of that width remains in the cells.

3.13 Transient stalls at power-up
---------------------------------

With every block present, ngspice's default trapezoidal integration stalled
during the supply ramp with time steps near 0.1 ps. Gear integration
(``method=gear`` in the configuration's spice options) runs it in under a
minute. Code sources held at 1.8 V while the supply ramped also stopped the
run with "timestep too small" at 78 ns. The code now comes through kit
buffers on the ramped supply.

3.14 The settle time took the first entry into the band
-------------------------------------------------------

The DC step of the network rings near the tone frequency while the loop is
held, and the first start measure took that ringing as the tone (2.1 us).
start_us and wake_us now take the last entry into the 5 % band.

3.15 OTA offset under mismatch
------------------------------

The OTA's load mirror was a pair of 1 x 2 um devices. Because the
degenerated pair has only 0.16 uS, their current mismatch read as tens of
millivolts of offset, and the amplitude spread over 8 mismatch samples of
osc was 231 to 334 mV. The load mirror is now 4 x 8 um and the input pair
8 x 4 um, which gives 281 to 325 mV in the same samples. (The draw of
each sample follows the order of the devices in the netlist, so a reordered
cell gives other samples. The last sign-off run reads 267 to 319 mV.)

3.16 Preset buffer too slow for a late bias edge
------------------------------------------------

At 20 uA the preset buffer took 1.4 us of the 1.5 us hold to charge C_int to
vpre. With the bias edge 0.5 us late (make wake-edge at typical), vctl was
released at 0.9 V instead of 1.12 V, the kick was lost and the tone needed
30 us to regrow. The buffer now carries 40 uA.

3.17 Kick smaller than the ringing it meets
-------------------------------------------

The kick of the plan, 0.75 pF, stepped the tone by about 150 mV, while the
network's DC step at pd_n still rang with 100 to 200 mV when go came. The
kick capacitor is now 1.5 pF and C2 is 0.75 pF smaller, so C2 still equals C1.
Wake at slow fell from 24.9 to 21.3 us and at fast from 19.2 to 18.7 us
(wake at those corners, R_z then 200 kOhm).

3.18 Step overshoot at the limit
-------------------------------

With R_z at 200 kOhm the step overshot 19.9 % at typical (step), at the
limit. R_z is now 240 kOhm, which gives 16.5 %, at the cost of wake. Wake
rose to 18.0, 21.9 and 20.4 us at typical, slow and fast, so it now also
misses 20 us at fast.

4 Open design work
==================

The items below are known and not yet fixed. Each unmet row stands in
``signoff/pending`` with its best figure.

* The amplitude reads 10 % high at the slow corner. The rectifier copy of the
  input current gives 0.223 of it at slow against 0.242 at typical (osc at
  slow, with ammeters on the copy and the input device), and the rectifier
  itself reads 4 % low there. The copy needs a cascode that holds its drain
  while the rectifier input swings 0.57 V between its two conveyors.
* THD is limited by the second harmonic. At typical about a third of it comes
  from a 3.8 mV ripple at the tone frequency on vctl, which follows the
  unequal drain voltage of the rectifier copy in the two halves. The rest is
  the amplifier's own, amplified about 2.2 times by the loop at twice the
  tone.
* The network's DC step when pd_n rises still rings when go releases the
  loop, because K cannot fall below 0.8 of its top during the hold. The
  phase of that ringing against the kick sets the start, so wake runs from
  11 to 22 us over the recorded runs. Damping the network during the hold
  is the next step.
* Once the tone overshoots, the loop pulls K down slowly. The degeneration
  resistor of the OTA limits its output to about 80 nA for a 0.7 V error
  whatever the tail current, so C_int slews about 3 mV/us and vctl moves
  only 27 mV in the 6 us after a 100 % overshoot at the fast corner (wake at
  fast). The settling after start is then set by the envelope near K = 3.
  A path that adds current only for large errors is the next step.
