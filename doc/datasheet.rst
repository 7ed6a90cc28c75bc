==================================
Caetone 2 MHz pilot-tone generator
==================================

1 Description
=============

Caetone is a self-calibrating 2.000 MHz sine source on SKY130 for the
laser-driver die of an optical transceiver. It supplies the dither tone that
rides on the laser bias, 300 mV peak into 1 pF and 50 kOhm, wakes from
power-down with a stored code in under 20 us and calibrates its frequency
to within 3.5 % at every corner.

The tone comes from a Wien-bridge RC oscillator around a current-mode
maintaining amplifier. The amplitude is held by a loop of a full-wave current
rectifier, a five-transistor OTA integrator and an NMOS current divider that
steers loop current away from the network. It is therefore set by the
0.9 V reference and a ratio of res_high_po resistors, not by a transistor.
A slow loop holds the tone's DC at 20/29 of the same reference by a trim
current into mirror 2, and a follower clamps the tone to that level while
the bias settles, so the kick alone sets where the start lands.
The frequency is trimmed by a 5-bit code of two binary cap_mim_m3_1 banks.
The control logic sequences each enable and searches the code by
successive approximation against a 20 MHz reference.

2 Block diagram
===============

The analog core has six blocks, a comparator, the tone DC loop and its
hold, and the logic runs from the reference clock. The DC loop and the
hold sit on the tone and on mid and are left out of the drawing below.

::

   ibias 10 uA   vref 0.9 V                        clk 20 MHz  en  cal  load
       |             |                                  |      |    |    |
   +---v----+        |                             +----v------v----v----v----+
   |  bias  |--> bias nets, vb_div, vpre           | caetone_ctrl             |
   +--------+        |                             | sequencer, code, search  |
                     |                             +--+-----+-----+------^----+
   +-------------+  vctl  +---------+            pd_n |   go| code|      | osc
   |    integ    |------->|   div   |<--- steer       |     |     |      |
   | OTA, C_int, |        +---------+     mid         |     |     | +----+----+
   | R_z, preset |                         |          |     |     | |   cmp   |
   +------^------+                  +------+-------+  |     |     | +----^----+
          | vrect                   |     amp      |-------------------+ i_cmp
   +------+------+     i_rect       | in       out |  |     |     |
   |    rect     |<-----------------|              |  v     v     v
   +-------------+                  +--^--------+--+-----------------------+
                                       |        |  wien: R1 C1 | R2 C2     |
                                       +--------+--------------+-----------+
                                                               | tone
                                                               v 1 pF || 50 kOhm

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Function
     - View in sign-off
   * - caetone_amp
     - regulated common-gate input, mirror 1 with its copies, cascoded
       mirror 2 of 3.24
     - extracted layout
   * - caetone_div
     - NMOS pair that steers part of the loop current, and its DC replica
     - extracted layout
   * - caetone_rect
     - full-wave current rectifier into R_out of 27 R1 units
     - extracted layout
   * - caetone_wien
     - R1 with the C1 bank in series, R2 with the C2 bank in shunt, kick
       capacitor
     - schematic with wire loads
   * - caetone_integ
     - degenerated 5T OTA on C_int with R_z, preset buffer and clamp
     - schematic with wire loads
   * - caetone_bias
     - bias tree from ibias, preset replica, power-down ties
     - schematic with wire loads
   * - caetone_cmp
     - current comparator on a copy of the series-branch current, squared
       by a copy of its own gain stage
     - schematic with wire loads
   * - caetone_dcloop
     - target tap of vref, sense of the tone's DC, current-mirror OTA on
       C_dc, one PMOS trim unit into mid and its fixed pull
     - schematic with wire loads
   * - caetone_hold
     - follower on the tone while go is low, trim set from its current,
       preset timer from pd_n
     - schematic with wire loads
   * - caetone_ctrl
     - sequencer, kept code register, search with watchdog
     - SystemVerilog, through d_cosim

3 Pins
======

The analog core (caetone_core) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - ibias
     - in
     - 10 uA bias current, sunk by the core and cut in power-down
   * - vref
     - in
     - 0.9 V amplitude reference. It must be present for at least 0.25 ms
       before the first enable after power-up, because the tone's DC target
       settles from it with a 50 us time constant. An earlier enable can
       leave the tone unstarted.
   * - pd_n
     - in
     - enable of every analog block
   * - go
     - in
     - releases the tone's hold and vctl's preset, and its rising edge
       kicks the tone
   * - c0 to c4
     - in
     - capacitor code, c4 the most significant bit, a higher code gives a
       lower frequency
   * - tone
     - out
     - the tone, 300 mV peak around 0.62 V
   * - osc
     - out
     - squared tone for the counter, low in power-down
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V

The control logic (caetone_ctrl) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 20 MHz reference
   * - rst_n
     - in
     - asynchronous reset, which sets the kept code to 11
   * - en
     - in
     - enable. Low powers the core down and keeps the code.
   * - cal
     - in
     - calibration request, taken when the tone is released with cal high
       or on a rising edge of cal while it runs
   * - load, code_in[4:0]
     - in
     - host write of the kept code register
   * - osc
     - in
     - comparator output through a kit inverter
   * - pd_n, go
     - out
     - sequence to the core
   * - kick
     - out
     - one clock pulse as the tone is released, which starts a requested
       search
   * - code[4:0]
     - out
     - trial code during a search, the kept code otherwise
   * - done
     - out
     - asserted once a search has written the kept code
   * - fault
     - out
     - asserted when 64 reference cycles pass without a tone edge
   * - count[8:0]
     - out
     - last finished count in reference cycles, for test

4 Electrical characteristics
============================

The figures below come from the sign-off run of this release
(``signoff run signoff/caetone.toml``). Typical is tt, 1.8 V and 27 C, slow is
ss, 1.62 V and -20 C with res and cap high, and fast is ff, 1.98 V and 85 C
with res and cap low. In every transistor run caetone_amp, caetone_rect and
caetone_div are simulated from their extracted layout and the other blocks
from their schematics with estimated wire loads. The source column says
whether a figure comes from the transistors (extracted core) or from the
Verilog-A model, and the bench that printed it. Each limit is the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 10 10 10 12

   * - Parameter
     - Source (bench)
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
   * - Frequency at the default code 11
     - extracted (osc)
     - 1.93 to 2.07 at typical
     - 2.002
     - 1.677
     - 2.387
     - MHz
   * - Code chosen by the search on the model
     - model (trim)
     -
     - 11
     - 4
     - 20
     -
   * - Frequency error at the chosen code
     - extracted (trim)
     - -3.5 to 3.5
     - 0.07
     - -1.08
     - 0.90
     - %
   * - Model against transistors at the chosen code
     - model and extracted (trim)
     - -1.5 to 1.5
     - 0.09
     - 0.34
     - -0.09
     - %
   * - Settled amplitude at the default code
     - extracted (osc)
     - 282 to 318
     - 297.8
     - 296.6
     - 305.6
     - mV
   * - Settled amplitude at the chosen code
     - extracted (trim)
     - 282 to 318
     - 297.3
     - 299.7
     - 300.9
     - mV
   * - THD at the default code
     - extracted (osc)
     - at most -40
     - -48.4
     - -47.5
     - -44.1
     - dBc
   * - THD at the chosen code
     - extracted (trim)
     - at most -40
     - -48.4
     - -46.9
     - -44.5
     - dBc
   * - Wake-up with code 13 stored, to 5 % of final amplitude
     - extracted (wake)
     - at most 20
     - 9.0
     - 9.1
     - 3.6
     - us
   * - Start from power-up at the default code, from the start of the
       supply ramp with vref settled
     - extracted (osc)
     - at most 30
     - 10.7
     - 11.5
     - 5.4
     - us
   * - Full start-up including calibration
     - model (trim)
     - at most 120
     - 80.2
     - 83.5
     - 80.4
     - us
   * - Overshoot after a 10 % envelope step
     - extracted (step)
     - at most 20
     - 5.5
     - 13.5
     - 0.3
     - %
   * - Gain margin of the amplifier, network opened
     - extracted (loop_ac)
     - at least 10
     - 53.3
     - 56.7
     - 52.2
     - dB
   * - DC gain of the positive-feedback path
     - extracted (latch)
     - at most 0.5
     - 7e-12
     - 1e-10
     - 5e-11
     -
   * - Enabled power of the analog blocks
     - extracted (osc)
     - at most 0.85 at typical
     - 0.804
     -
     -
     - mW
   * - Power-down current of the analog blocks
     - extracted (pd)
     - at most 1 at fast
     -
     -
     - 0.596
     - uA
   * - Tone DC level
     - extracted (osc)
     - 0.605 to 0.635 (project row)
     - 0.622
     - 0.625
     - 0.630
     - V
   * - One search step, count against the measured period
     - extracted with the logic (cosim)
     - at most 1 (project row at slow and fast)
     - 0.17
     - 0.31
     - 0.12
     - counts
   * - Comparator edges against tone periods
     - extracted (osc)
     - at most 1 (project row)
     - 0
     - 0
     - 0
     - edges
   * - Comparator input current at an output edge
     - schematic (cmp)
     - at most 1 (project row)
     - 0.014
     - 0.015
     - 0.017
     - uA
   * - Phase margin of the tone DC loop
     - extracted (dcloop_ac)
     - at least 60 (project row)
     - 66.2
     - 60.5
     - 72.3
     - deg
   * - Crossover of the tone DC loop
     - extracted (dcloop_ac)
     - 20 to 100 (project row)
     - 28.8
     - 34.7
     - 22.1
     - kHz
   * - Start landing after go, against the settled amplitude
     - extracted (wake)
     -
     - 90.1
     - 86.6
     - 114.8
     - %
   * - Frequency drift, -20 to 85 C after a 27 C trim (stretch)
     - extracted (drift)
     - -4 to 4
     - -3.74
     -
     -
     - %

A blank cell is a corner where the row is not judged. Under mismatch, 8
fixed-seed samples of osc at typical give an amplitude of 294.5 to 303.1 mV,
a THD of -49.5 to -44.2 dBc, a tone DC of 0.619 to 0.626 V and a power of
0.791 to 0.823 mW, with one comparator edge per tone period, so every
sample is within its limits. The comparator alone switches within
0.035 uA of zero input current in 8 samples at each corner. The longer run
of 40 samples (make mismatch-long), made before the comparator change of
this release, read -52.5 to -40.7 dBc, 0.619 to 0.626 V and 0.771 to
0.837 mW.

The logic's own figures come from the same run. The logic bench counts no
failure over 17 search cases on the model, the reset test in Icarus finds no
unknown output, and the stock OpenROAD flow routes the logic with no
violation and a worst slack of 0.750 ns at the slow corner and 0.089 ns at
the fast corner with a 5 % derate.

5 Typical performance curves
============================

Each figure is drawn by ``doc/plots.py`` from the sign-off run of section
4, or from the recorded run that its caption names, and the run is printed
under the plot.

.. figure:: tone.png

   Tone and spectrum at typical (osc). This figure is from the previous
   release, before the comparator change, since it was not redrawn.

.. figure:: wake.png

   Wake-up from power-down with a stored code at the three corners (wake),
   from the previous release, before the comparator change.

.. figure:: freq_code.png

   Frequency against code on the model at the three corners (trim) and on
   transistors at typical (make code-sweep). This figure is from the
   previous release, before the tone DC loop, since make code-sweep was
   not rerun.

.. figure:: step.png

   Envelope after a 10 % step of vref at the three corners (step), from
   the previous release, before the comparator change.

6 Calibration sequence
======================

Every enable runs the same sequence, and a calibration adds the search to
it. The steps are given below for a tone near 2.000 MHz. Times in tone
periods stretch with the tone, which the code range takes from about 1.2 to
3.1 MHz over the corners (the model's curves in section 5).

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Step
     - Duration
     - Action
   * - power-up
     - 30 reference cycles, 1.5 us
     - pd_n rises with en, the bias settles, vctl sits at vpre and the
       hold's follower clamps the tone to its DC target
   * - release
     - 1 reference cycle
     - go rises, the follower lets the tone go, vctl is released from vpre
       and the edge of go, buffered on vdda, steps the tone through 1.1 pF
   * - trial, 5 times
     - 2 tone edges and 16 periods, about 9 us
     - the trial bit, most significant first, is kept when the count is
       below 160 reference cycles
   * - final pair
     - 2 times 2 tone edges and 32 periods, about 34 us
     - the searched code and the code above it are each counted, and the
       one nearer 320 cycles is kept
   * - done
     - 1 reference cycle
     - the kept register is written and done is asserted

A search starts in the first cycle after release when cal is high, or on a
rising edge of cal while the tone runs. During a search code carries the
trial code, and the kept register changes only at done. A count that sees
no tone edge within 64 reference cycles (3.2 us) ends the search with the
default code 11 and asserts fault, which stays asserted until en falls. A
load during a search ends it without a result, so the host's code is kept
and done stays low. Code 31 ends the search without a pair, and a tone that
is still too slow at code 0 ends it on the nearer of codes 0 and 1.

The comparator squares a copy of the series-branch current, about 5 uA
peak, and gives osc one falling edge per tone period at every corner. Alone
on the bias cell it switches within 0.02 uA of zero input current over tt,
ss and ff at 1.62 to 1.98 V and -20 to 85 C (make cmp-grid).

The search takes 74.7 to 87.1 us from release to done on the model at
codes 31 and 0 (logic bench), and 95.8 us where the tone is too slow at
every code. The count resolves one cycle in 320 (0.31 %), and half a code
step is about 1.3 % near code 0, where the steps are largest (make
code-sweep at typical).

7 Layout
========

The amplifier, the rectifier and the divider are drawn by
``layout/caetone_layout.py`` with gdstk and the kit's device generators.
Every matched group is a row of unit devices, common-centroid with a dummy
at each end and a guard ring, and the divider with its replica is one
interdigitated quad. The rectifier's R_out is 27 units of R1. Each leaf has
its own configuration, which checks DRC and LVS and holds one row on the
leaf alone. The areas are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 30 25 20

   * - Leaf
     - Size
     - Area
     - Devices
   * - caetone_amp
     - 102.0 x 368.5 um
     - 37 600 um2
     - 205
   * - caetone_rect
     - 49.5 x 372.3 um
     - 18 422 um2
     - 62
   * - caetone_div
     - 35.8 x 41.5 um
     - 1 485 um2
     - 16

.. figure:: layout_caetone_amp.png

   caetone_amp.

.. figure:: layout_caetone_rect.png

   caetone_rect.

.. figure:: layout_caetone_div.png

   caetone_div.

The network, the integrator, the bias and the comparator are not drawn and
are simulated from their schematics with estimated wire loads. The control
logic goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd
(``make flow``), routed with no violation.

8 Limits not met
================

The figures below miss a limit or a design target in this release. Each
is listed in ``signoff/pending`` or printed as a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Note
   * - Start landing and wake at the crossings
     - 68 to 115 %, 15.5 us
     - against +-15 % of the settled amplitude and a 12 us aim, met at the
       three corners (86.6 to 114.8 %, 3.6 to 9.1 us)
   * - Wake with the bias edge 0.5 us late at slow
     - no settled tone by 35 us
     - C_int is still short of vpre at go and the kicked tone decays
   * - Tone DC loop crossover at a crossing
     - 18.0 kHz
     - at ff, 1.62 V and 85 C with res low, against 20 kHz
   * - Amplitude at the crossings
     - 291.0 and 312.0 mV
     - against 300 mV +-3 %
   * - THD with margin over 40 samples
     - -40.7 dBc
     - 3 of 40 samples at typical above the project's -44 dBc, run before
       the comparator change
   * - Comparator input at ff, 1.98 V and 85 C
     - 0.52 V swing, 0.34 V under vdda
     - for +-5 uA, so the copy's PMOS cascode can leave saturation (the
       tone is still squared at every corner)
   * - Tone DC and THD under mismatch at a crossing
     - 0.586 V, -39.4 dBc
     - one of 8 samples each at ss, 1.62 V and -20 C with res low, against
       0.62 V +-15 mV and -40 dBc
   * - THD, stretch
     - -48.4, -47.5 and -44.1 dBc at typical, slow and fast
     - against -50 dBc
