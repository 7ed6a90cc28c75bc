==================================
Caetone design notes
==================================

1 Purpose
=========

These notes keep every design failure met while the first-cut transistors
were built, with its cause and its fix. Each figure names the run that gave
it. A run named ``BENCH at CORNER`` was made with ``signoff sim
signoff/caetone.toml BENCH --corner CORNER`` while designing, on the extracted
amplifier, rectifier and divider unless it says schematic. Runs on a copy of a
bench with more nodes saved, or on one block alone, say so, and none is kept.
The table of results in the README gives the figures of the last full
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
     - 0.4. The gain at full alpha runs from 3.33 (slow) to 3.53 (fast), so
       0.784 put K at 3.37 at the fast corner and the tone clipped at start.
       0.6 still started high at fast (see 3.27).
   * - R_out
     - about 27 R1
     - 27 R1, centred on 300 mV with the drawn core. It read 29 R1 while the
       rectifier's halves and the copy's DC were centred by width offsets,
       which hid a structural shortfall (3.21).
   * - Default code
     - the code for 2.000 MHz
     - 11. The banks give 0.72 of C1 nominal at code 0 with 2.29 % steps, and
       the amplifier's phase lifts the tone, so code 11 gives 2.008 MHz (osc
       at typical).
   * - Mirror 2 headroom
     - 0.2 V on each main device
     - 0.4 V. See 3.3.
   * - OTA tail
     - 0.1 uA
     - 90 nA a side, with slew diodes across the degeneration (3.24, 3.27).
       It carried 0.25 uA a side before the load was degenerated (3.8).
   * - Input resistance at 2 MHz
     - at most 100 Ohm
     - 140 Ohm with the regulation loop compensated. The loop keeps 74
       degrees or more uncompensated (reg_ac, 3.30), so its capacitor is
       gone, and the input impedance at the tone is 26, 59 and 32 Ohm at
       typical, slow and fast (reg_ac).
   * - Amplifier currents
     - 40 uA input bias
     - 60 uA, so the tone's 21 uA peak modulates every mirror by 0.35
       instead of 0.5 (3.23).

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
halves unequal and put a 2 MHz ripple on vctl. The width offset was later
removed, since it held at one corner only (3.20).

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
--------------------------------------------------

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
the two-mirror half was 3 % narrow to balance the halves at typical, until
cascoded copies removed the cause (3.21).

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
cell gives other samples. That sign-off run read 267 to 319 mV.) The load is
now degenerated (3.24).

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
--------------------------------

With R_z at 200 kOhm the step overshot 19.9 % at typical (step), at the
limit. R_z is now 240 kOhm, which gives 16.5 %, at the cost of wake. Wake
rose to 18.0, 21.9 and 20.4 us at typical, slow and fast, so it now also
misses 20 us at fast.

3.19 Unit devices and model bins
--------------------------------

The kit's models are binned by width, and a wide device falls in another bin
than the unit it is meant to copy. A 7.5 um copy of mirror 1 carried 1.3 %
less current per micron than its 30 um diode. Every matched group is now a
whole number of repeated instances of one unit, in the schematic as in the
layout. The same fault came back between cells: the bias diode was four
units of 4/2 while the amplifier's PMOS units are 8/2, so the 12 input bias
units carried 54.6 uA instead of 60 uA (operating point at typical). The
sink then took more than mirror 2 gave, the tone DC fell to 0.44 V, THD read
-31.0 dBc at typical and the tone did not settle within 40 us at the slow
corner (osc at typical and slow). The bias diode is now two of the 8/2
units, and the tone DC is 0.62 V at typical.

3.20 DC cancellation at the input bias's own drain voltage
----------------------------------------------------------

The PMOS units that cancel the DC of the rectifier and comparator copies
sat at another source-drain voltage than the 12 units of the input bias,
and a unit's current rises about 6 %/V, so the rectifier saw a DC current
that changed with the corner. Width offsets centred it at typical only.
Each cancellation is now three units behind a cascode whose gate, vcp, is a
replica of the input level less one cascode Vsg, so every unit that is
counted against the input bias sits at its drain voltage. With the cascode
wells on vdda, the body effect put vcp at 0.12 V at the slow corner, where
the sink below it had no room, so each of these cascodes sits in its own
well tied to its source. The replica tail of the divider is made the same
way, from one cascoded PMOS unit into a five-unit DC-only diode of the
mirror 1 unit, with twelve units of it as the tail.

3.21 Rectifier halves and their copies
--------------------------------------

The first rectifier read 13 % low at the slow corner, and width offsets of
3 % and 5 % balanced it at typical. The cause was structural. The copy and
its diode sat at different drain voltages, and the rectifier input swings
0.57 V between its two conveyors. Every output mirror is now two units a
side with each copy cascoded at its diode's drain voltage, the rectifier
copy of mirror 1 is cascoded with the rest of its group, and the input gain
stage is a short low-threshold device, so the input window still holds at
1.62 V. rect, the rectifier alone on a tone current, reads a gain error of
0.17, -0.22 and 0.58 % at typical, slow and fast (extracted). R_out fell from
29 to 27 units once the offsets were gone.

3.22 Mirror 1 copy matching
---------------------------

With a low-threshold 1.5/1 unit, the rectifier copy's signal ratio spreads
about 1.7 % (1 sigma, from the kit's threshold coefficient at the unit's
gm/ID). The regular-threshold 1.5/1.5 unit, with its smaller threshold
spread, gives about 0.7 % (section 5). It needs more gate drive, so the
diode is cascoded like its outputs, with its gate taken above the cascode,
and every drain of the group sits about 0.15 V under the gate. That leaves
mid room for its cascode at the slow corner.

3.23 Modulation index of the amplifier
--------------------------------------

The tone's 21 uA peak at the input modulated every mirror of the first cut
by 0.5 on a 40 uA bias, and 0.29 mW of the power budget was unused. Every
current of the amplifier is now 1.5 times the first cut, with the input bias
at 60 uA, so the modulation is 0.35. Power at typical rose to 0.817 mW.

3.24 OTA offset through its low transconductance
------------------------------------------------

The pair's transconductance is 0.18 uS, so a current error between the two
sides reads as offset on vrect through it, and 1 % of a 90 nA tail is 5 mV.
The tails are 1:100 copies of the vbn unit in five long pieces, the load is
degenerated by 2.5 MOhm in each source, so its current error is its
threshold error over about 3 MOhm, and a 2 pF MIM capacitor bypasses each
degeneration to keep the mirror pole near 1 MHz.

3.25 Degeneration resistor drawn as one piece
---------------------------------------------

Drawn as one resistor, the kit lumps its 1.3 pF of sidewall capacitance at
the two sources, and the pair passed the 4 MHz ripple at 2.6 uS instead of
0.18 uS. The degeneration is now 16 pieces, and a 0.1 pF lead capacitor
across the inner 14 keeps the phase the loop had at 130 kHz.

3.26 Divider gate behind R_z
----------------------------

The divider gate sat behind R_z with about 0.08 pF, near 190 kOhm at 2 MHz,
and picked up the swing of its own source: 7.6 mV at the tone and 7.2 mV at
twice the tone on vctl. A unity-gain buffer now drives the divider gates from
vint, and C_p replaces the gate load that the buffer took away. buffer_ac
holds the buffer's margin with the divider as its load.

3.27 Start far from the settled K
---------------------------------

After the kick, the amplitude was half the target at typical and about twice
it at fast, and C_int slewed near 3 mV/us, so every corner needed about 15 us
to settle. The preset now puts alpha at 0.4, the preset buffer carries
80 uA with switches wide enough to charge C_int in a 1.0 us hold, and two
diodes across the degeneration add OTA current only for errors above about
0.3 V. Wake reads 7.7, 10.0 and 16.6 us at typical, slow and fast (wake in
the sign-off run).

3.28 Tone DC window
-------------------

The tone DC must sit where both the sink and the output cascode of mirror 2
keep their headroom at 1.62 V, between about 0.55 and 0.72 V. The sink is 15
units of the 4/2 vbn reference, and osc reads 0.62, 0.58 and 0.69 V at
typical, slow and fast.

3.29 Resistor width
-------------------

The 1 um res_high_po units of the first cut have neither a device generator
nor a model of their own in the kit, which has 0.35, 0.69, 1.41, 2.85 and
5.73 um. R1, R2 and every unit made from them are now 1.41 um wide and
42.36 um long.

3.30 Local loops
----------------

Every feedback amplifier has a short AC bench of its own, broken where its
bias is kept: the amplifier's input regulation loop (reg_ac, by two current
injections and the two-node impedance matrix), the rectifier's input loop
through its conveyors (rect_ac), the comparator's clamp (clamp_ac), the
preset buffer (preset_ac) and the gate buffer (buffer_ac). The regulation
loop keeps 74 degrees or more uncompensated, so its capacitor was removed.
rect_ac sweeps the input current from 0.05 to 5.3 uA of either sign, since
the first run at one current missed the worst case, which lies where the
conveyor current is low.

3.31 Rectifier halves of unequal delay
--------------------------------------

The positive half passes an NMOS and a PMOS mirror, the negative half one
PMOS mirror. In class B each mirror turns off once a period, and at 8 x 8 um
the NMOS mirror lagged the positive half 42 degrees behind the negative half
at the tone (rectifier alone, typical, schematic). The difference put 86 mV
at the tone on vrect and 4.3 mV on vctl, which the divider mixed with the
signal into the second harmonic. The NMOS mirror is now 4 x 4 um and C_p is
0.5 pF, which leaves 1.5 mV at the tone on vctl at typical (osc at typical, section 7).

3.32 AC fit of the amplifier's lag
----------------------------------

The trim bench fits the model to an AC run of the loop opened as in
loop_ac. With the rectifier and the comparator attached at their operating
point, their class-B inputs sit in the dead zone, where the small-signal
run sees neither conveyor conduct. The fit then read 3.3 degrees of lag and
a copy ratio of 0.297, which put the model about 3.7 % below the
transistors at code 11 (trim at typical). The AC deck now ties i_rect and
i_cmp to ground through 1 F for AC only, so the copies see a low impedance
as they do in a period. The fit reads 1.94 degrees (2.70 ns) and 0.250, and
the model lies 0.34 % below the transistors at typical. The same dead zone
is why loop_ac reads the tone at 1.94 MHz where osc reads 2.013 MHz. That
figure is printed and not judged.

3.33 Kit buffers into the model's logic inputs
----------------------------------------------

The search on the model stopped with "Timestep too small" on vddl's branch,
or ran for over ten minutes, at code changes 1.5 to 46 us into the run
(trim at typical and slow, under gear and trap). The kit buffers drove the
model's inputs with no load. Each logic input of the model now carries
0.5 pF (c_logic), near the gate load of the bank switches, and osc leaves
the model through a 1 ns lag. The search deck at slow ran in 28 s instead of
160 s, with the header's gear method.

3.34 Count readback in the shared logic wrapper
-----------------------------------------------

Bridging the nine count bits inside the shared logic wrapper stopped the
trim bench's search deck with "Timestep too small" at 1.53 us on a code
output bridge, at every corner. The wrapper keeps its released form, and the
cosim deck places the logic with its count bridges itself. cosim read the
same 0.38 counts before and after the change.

3.35 Count resolution of the logic bench
----------------------------------------

With a 10 ns step limit, code 11 read 161 cycles over 16 periods where the
model's law gives 159.94 (logic bench, case code_11), because the bridge
sees a tone edge only at the next time step. The bench runs with a 5 ns
step limit and allows 1.2 cycles for a count and 2.4 cycles between the two
codes of the final pair. The worst count error over its cases is 0.89 cycles.

3.36 Model card in a copy of the project
----------------------------------------

The d_cosim model card carries the absolute path of the Verilator library.
A copy of the project kept the card of the checkout it came from, so a
patched library would have been hidden from every deck that includes the
card (drift, trim, cosim and the faults). The card is now rewritten
whenever its path differs.

3.37 Model in power-down
------------------------

An early form of the model stopped ngspice with "Timestep too small" about
12 us after en fell in a search case of the logic bench. The cause was not
traced. The model with its logic input load (3.33) runs 20 and 25 us of
power-down in the same case without a fault, and the bench's enable_drop
case keeps 20 us.

3.38 Code range against the plan
--------------------------------

Code 0 gives 2.622 MHz at typical, 30.6 % above code 11, where the plan
expected 39 % (make code-sweep at typical). The extracted wiring at in and
out, which the banks do not switch, takes the rest. Code 0 still reaches
2.227 MHz at the slow corner and 2.094 MHz at ss, 1.62 V and 85 C with res
and cap high, 4.7 % above 2.000 MHz. Trim at that crossing chose code 1
(design review, section 5.3).

3.39 Runt pulse on osc at a code change
---------------------------------------

In the cosim run at typical, the step from code 16 to code 8 at 12.527 us
gave a 13 ns high pulse on osc. No clock edge fell inside it, so the logic
did not see it. A runt that a clock edge does catch falls in the settle
after the code change and can take the place of one of its two tone edges,
so a count would then start one period early on a tone that has had one
period less to settle. The comparator was not changed.

3.40 Tone DC through the vbp feed
---------------------------------

The tone DC moved from 0.58 V at slow to 0.69 V at fast because the
drain of the single 4/2 unit that feeds the vbp diode sat at vbp, so its
current followed vbp across the corners. The feed and the diode are now
drawn as parallel series pairs of the same units, with four times the gate
area, and the DC is 0.61 to 0.64 V over the corners. Each pair carries
about 10 % less than the unit it stands for at the same gate voltage,
because its lower device works at 50 to 63 mV, and the feed's shortfall
(9.06 to 9.18 uA against 9.98 to 10.36 uA for a single unit over the three
corners) and the diode's (9.6 to 10.2 %) enter the input bias with
opposite signs, so the input bias reads 60.6 to 61.8 uA (operating points
run by hand with the kit's models). The change was aimed at the spread
under mismatch as well, which it did not reduce (3.41).

3.41 Spread of the tone DC estimated from the bias alone
--------------------------------------------------------

The spread of the tone DC under mismatch was estimated from the bias chain
alone, and the vbp feed and diode were enlarged for it. With 40 samples the
spread stayed at 55 mV. The mirrors in the tone's path carry most of it,
mirror 2's ratio 79 % of the variance, because the amplitude loop corrects
their gain errors for the tone but not for its DC (section 7.4). The fix,
mirror 2 at more gate area or a loop on the tone DC, is not built.

3.42 Tone DC loop against mirror 2's current
--------------------------------------------

The first trim took its current out of mirror 2's diode, with the sink cut
from 15 to 12 units so that 8 uA of trim centred the DC. Mirror 2 then
carried 52 uA instead of 60 uA, so the tone modulated it by 0.40 instead of
0.35, and the amplifier's own H2 rose from -51.2 to -49.7 dBc and THD from
-46.7 to -44.7 dBc at typical (osc at typical, schematic core with the
extracted leaves). The trim is now one PMOS unit into mid, balanced at its
preset by a fixed pull, so mirror 2 keeps 60 uA and the sink its 15
units. The balance costs about 9 uW at a 5 uA pull (13.5 uW at the 7.5 uA
of 3.58).

3.43 Offset of the DC loop's OTA
--------------------------------

The first OTA mirrored each side 1:8 from an 8/8 diode into a 2/16 copy,
and the tone DC settled 17 mV above the target (osc at typical). A copy of
another size falls in another model bin of the kit. With every mirror made
of one 2/8 unit the offset fell to -4.9, -2.5 and -7.8 mV at typical, slow
and fast (operating points of the core with go high, run by hand). The
inverting 1:1 PMOS mirror has its drain at the NMOS diode, about 1 V below
its own diode, and its current read 1.75 % high. With every diode and copy
made of stacks of two units the offsets are -2.4, -1.3 and -3.9 mV. The
rest is the 1:8 NMOS step, four units in series against stacks of two,
which reads 6 % high. The body effect of its upper units is the likely
cause, and it was not split further. The pair's
tail is common, so the tail mismatch of a split-tail pair does not enter.

3.44 Slew of the DC loop and the trim preset
--------------------------------------------

The OTA's output is an eighth of a 90 nA side, so C_dc slews at a few mV
per microsecond and a large DC error takes tens of microseconds. With the
first preset, a switch from vbp that was too weak at the slow corner, the
trim gate was still 0.27 V above vbp at go and the tone DC sat at 0.78 V
for 10 us and 0.70 V at the end of osc at slow (THD -40.6 dBc). The loop is
now meant for small errors only, and the hold sets the trim before go
(3.46).

3.45 Crossover of the DC loop
-----------------------------

With C_dc of 4 pF the loop crossed at 14 to 19 kHz (dcloop_ac), because the
trim gives 38 to 46 uS at 4.3 to 5.3 uA, not the 60 uS of the first
estimate, and the sense pole sits at 117 kHz with the resistor's sidewall.
C_dc of 2.2 pF gives 23 to 31 kHz with 63 to 71 degrees.

3.46 Hold of the tone before go
-------------------------------

While pd_n is high and go is low a current-mirror OTA follows vtgt onto the
tone, with about 0.3 mS at the tone and +-40 uA, and a quarter-size copy of
its output current sets the trim gate. An RC from pd_n keeps the trim gate
at vbp for the first 0.7 to 1.1 us, because the amplifier input charges C1
at up to 50 uA as the bias comes up, more than the follower holds. go
releases the follower through one gate, in the same edge as the kick. With
one 8/1 unit a side and four units to the tone, the tone rang after the
input step and the trim rang with it. At minimum length the hold's control
gates leaked 0.1 uA in power-down at the fast corner, so they are 0.5 um
long. Just before go the follower carries 0.12, 0.45 and 0.02 uA at
typical, slow and fast, and -1.22 to +0.65 uA over four mismatch samples at
typical (a copy of wake with the follower's current read, the samples run
before the control gates were lengthened). A 5 uA step into the held tone
is taken up by the follower in 50 ns and handed to the trim in 0.15 to
0.2 us with no overshoot.

3.47 Target tap at power-up
---------------------------

The target divider is 14 MOhm, and the OTA pair's gate capacitance kicks
vtgt as its tail node comes up. At power-up vtgt read 0.644 V at 1.5 us and
decayed to 0.620 V with a time constant near 7 us (osc at typical). The tap
carries 2 pF, and the divider stays on in power-down.

3.48 Start with the long mirror 1 fault
---------------------------------------

With the planted fault that draws mirror 1 8 um wide, osc ran without a
figure in the sign-off run of the first hold. The tone decayed after the
kick while vctl climbed from 1.11 to 1.35 V over 45 us, so no settled cycle
was left to measure, and the fault read as an error of function_typical
rather than a miss of it. Once the kick came from go and the divider gate
sat at its preset through the hold (3.49), the tone started with the fault
planted and osc read 1.468 MHz at typical, so function_typical catches the
slip (faults check of the sign-off run, .ci/run on a clean clone).

3.49 Start from a one-edge kick
-------------------------------

The wake runs of the previous release (wake at typical, slow and fast, with
the divider gate, C_int, vrect and the hold's nodes saved) showed two causes
for a start at 40 to 77 % of the set amplitude. The logic's 50 ns kick
pulse stepped the tone by 290 mV and back down again, and the divider gate,
held at 0 V until go, took 0.5 us to slew to vpre, so K sat well below 3
while the kick rang. The tone landed at 124 mV at typical. Three changes
followed.

* The divider gate follows vint from pd_n, so K is at its preset through
  the hold. The follower's 0.3 mS at the tone keeps the network damped
  there.
* The kick capacitor is driven from go instead of the logic's kick pulse,
  so the tone steps up once, when the hold lets go. The driven part is
  1.1 pF and 0.4 pF stays on vssa, so C2 still counts 1.5 pF at the tone and
  every bench that places the network alone is unchanged. The core has no
  kick pin, and the logic's kick output now serves its own search alone.
* For about 5 us after go, vctl drives C_int through 120 kOhm, half of R_z,
  from a timer on go (the start boost). The integral then runs three times
  as fast while the proportional path through R_z is unchanged.

The boost answers the preset's error. The preset is a DC replica of the
divider at alpha 0.4 and cannot know the gain that holds 300 mV. The
divider gate at go and the settled one are given below (wake, 44 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - vpre, V
     - Settled vctl, V
     - vpre less settled, mV
     - Loop gain at vpre, dB
   * - slow
     - 0.750
     - 0.769
     - -19
     - -0.40
   * - typical
     - 1.085
     - 1.093
     - -8
     - -0.74
   * - fast
     - 1.432
     - 1.410
     - +22
     - -0.38

The last column is loop_ac at the default code, small signal. It puts K
below 3 at vpre at every corner, while at 300 mV the loop settles below vpre
at the fast corner, so the gain that holds the tone changes with its
amplitude by a different amount at each corner. The error of about
+-0.1 in K at slow and fast moves the amplitude by 0.6 of itself each
microsecond.
With the kick alone the loop's proportional path took up that error only
at 50 % of amplitude error, and its integral, whose slow pole sits near
1/(R_z C_int), needed 10 us or more, so wake rose to 13.7, 19.0 and
15.1 us at typical, slow and fast although the first swing landed.

The attempts are given below, each from wake at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 30 28 24 18

   * - Cause found in the waveforms
     - Change
     - Wake, us, and start_pct, %, typical / slow / fast
     - Result
   * - Kick pulse whose edges cancel, and the divider gate slewing from
       0 V after go
     - Divider gate at its preset through the hold, one-edge kick of
       1.1 pF from go (driven from the hold for this run)
     - 13.7 / 19.0 / 15.1 us, 93 / 90 / 111 %
     - start met, wake worse at typical and slow
   * - Preset off by -19 to +22 mV, slow integral
     - Start boost, 120 kOhm from vctl into C_int for 4.9 us after go,
       kick driven from go in the network
     - 9.2 / 9.3 / 8.5 us, 103 / 94 / 138 %
     - wake met, start high at fast
   * - OTA at 0.6 V of error at go, since vrect sits near 0.3 V through
       the hold. It pushed vint 12 mV up and then, as vrect rose, 10 to
       15 mV down through its lead.
     - Ripple filter cut from vrect and held at vref until go
     - - / 11.0 / 9.4 us, - / 80 / 139 % (slow and fast only)
     - worse at slow, the OTA still pushed vint up at fast, reverted

At the fast corner the first swing is already 123 % of the set amplitude
and the tone grows to about 145 % over the first microsecond. The kick is
8 % larger there than at typical (1.98 V of logic swing against 1.8 V, less
1.6 % for the lower MIM ratio), and the preset's +22 mV with the OTA's
push at go add about 0.15 to K. The start lands within +-15 % only once the
preset follows the gain that holds 300 mV, or the gain does not spread.

With the bias edge 0.5 us late at typical (make wake-edge's deck with
shift at 0.5 us, that point alone), vctl is at 1.057 V when go comes
instead of 1.085 V, because the preset buffer has only 1.0 us to charge
C_int. The start lands at 80 % and wake reads 10.1 us.

3.52 Mirror 2 at the tone crest at ff, 1.62 V and 85 C
------------------------------------------------------

At ff, 1.62 V and 85 C with res and cap low, THD read -37.1 dBc with the
tone DC at 0.630 V. A copy of osc at that crossing on the schematic core,
saving the output stage's drain-source voltages, saturation voltages and
currents, read the devices below (osc -37.9 dBc in that copy).

.. list-table::
   :header-rows: 1

   * - Device
     - Drain-source voltage
     - Saturation voltage
     - Reading
   * - output device of mirror 2
     - 0.29 V at the crest
     - 0.30 V
     - triode at the crest, output conductance 12 to 63 uS a unit over a cycle
   * - input cascode of mirror 2
     - 0.11 to 0.27 V
     - 0.35 to 0.38 V
     - triode over the whole cycle
   * - output cascode
     - 0.39 V at the crest
     - 0.35 V
     - at the edge at the crest
   * - sink
     - 0.32 V at the trough
     - 0.21 V
     - output conductance 0.5 to 1.8 uS a unit

Split by device currents, mirror 2's ratio gave -40.2 dBc of the output,
the stages ahead of mid -42.3 dBc and the sink -42.2 dBc, nearly opposite
in phase to the other two. The wide-swing cascode has a window only while
the threshold of the main devices exceeds the overdrive of the cascodes.
At ff and 85 C the low-threshold main devices sit at 0.21 V against about
0.3 V of cascode overdrive at 30 uA a 12/1 unit, and the 40 kOhm drop gave
the main devices 0.33 V with res low, so the crest took the output device
into triode and the input cascode never left it.

Each cascode of mirror 2 is now two 12/1 units (14 at the output, 4 at the
input), which lowers their overdrive by about 0.1 V at the same main
devices. The diode side's cascode cannot be saturated at ff and 85 C even
so, and its channel charge on mid, which swings 54 mV, then carries a
second harmonic (3.53). The attempts are given below. The figures are from
osc on the extracted core at the crossing named, unless they say
schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 28 28 16

   * - Cause found in the waveforms
     - Change
     - THD, dBc
     - Result
   * - Output device of mirror 2 in triode at the crest, input cascode in
       triode
     - Cascodes of mirror 2 at twice the width
     - -39.9 at ff, 1.62 V, 85 C (schematic, from -37.9), mirror 2's
       share -46.1
     - kept
   * - Room of the main devices set by the res corner
     - vbpc from a 2/5 diode at 4.5 uA instead of 40 kOhm at 10 uA
     - -38.5 at ff, 1.62 V, 85 C
     - kept, its size changed below
   * - Input cascode deep in triode at ff and 85 C (3.53)
     - Diode of 2/4
     - -40.0 at ff, 1.62 V, 85 C, -41.9 at fast
     - fast worse, changed
   * - Same
     - Diode of 2/2 below 20 kOhm
     - -41.7 at ff, 1.62 V, 85 C, -43.2 at fast (-43.4 with the pull of
       3.54), -47.0 at slow, -41.6 at ss, 1.62 V, -20 C with res low
     - kept

The typical corner reads -48.9 dBc (from -47.0) with the pull of 3.54.
The slow corner lost 2.6 dB and ss, 1.62 V, -20 C with res low 0.9 dB,
because the drop that keeps the input cascode near saturation at ff leaves
the main devices less room near weak inversion. The frequency at the default code moved from
2.002 to 2.003 MHz at typical and from 2.394 to 2.374 MHz at ff, 1.62 V,
85 C.

3.53 Cascode bias of mirror 2 against the input cascode in triode
-----------------------------------------------------------------

The bias of vbpc was chosen with the amplifier alone on the network, in an
open-loop transient of the loop_ac arrangement with vctl and the trim held
(a private deck, not a bench of the project), which reads the amplifier's
own harmonics in about 15 s a corner. The diode was swept from 2/5 to 2/2,
with and without 10 to 40 kOhm in series, on the extracted amplifier.
Wherever the drop kept the input cascode near saturation at ff and 85 C,
H2 fell, even with the main devices below their modelled saturation
voltage, and the slow corner lost what ff gained. The 2/2 diode below
20 kOhm gives -46.0, -47.6, -50.2, -49.3 and -50.0 dBc of the amplifier's
own H2 at ff 1.62 V 85 C, fast, typical, slow and ss 1.62 V 85 C, against
-44.3, -45.9, -51.3, -51.8 and -49.6 dBc with the 2/4 diode alone. The
split at ff, 1.62 V, 85 C (schematic) reads the input cascode's share at
mid at about -65 dBc, from -50 dBc with the 2/5 diode.

The changes below were tried on the same arrangement and not kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Own H2, dBc
     - Reason
   * - 1 pF from vbpc to vdda
     - -44.6 at ff 1.62 V 85 C, -46.7 at fast, from -45.8 and -48.1
     - vbpc's own swing lowers H2
   * - Input cascode back to 2 units with 14 at the output
     - -31.5 at ff 1.62 V 85 C
     - the diode side's main device enters triode
   * - Both cascodes at 12/0.5
     - -43.0 at ff 1.62 V 85 C
     - the output cascode's lower output resistance
   * - Main devices of mirror 2 at 12/0.35 or twice as many
     - -46.8 and -50.5 at typical, from -52.3
     - mirror 2's share, and twice the capacitance at mid
   * - Main devices of mirror 2 regular-threshold
     - not run
     - mid falls to 0.37 V at slow and mirror 1's cascode leaves saturation

3.54 Bias power and the trim's balance
--------------------------------------

The vbpc and vb_div branches of the bias carried a 10 uA unit each and now
carry about 4.5 uA, each sunk by a series pair of the same 4/2 units.
vb_div keeps its level within 6 mV because its diode is a series pair of
its 4/0.5 unit too. A 1 pF MIM
capacitor from vb_div to vdda holds the coupling of the steer node onto
vb_div, which would otherwise double with the branch's impedance and add
about 1 dB of H2 (the open-loop arrangement of 3.53). Power at typical
read 0.801 mW, from 0.821 mW (osc, extracted), so the two branches give
about 20 uW. With the pull below it reads 0.803 mW. The 40 samples of
``make mismatch-long`` were not rerun.

Once mirror 2's ratio error at ff was removed, the trim settled at 3.5 uA
instead of 5.1 uA at the fast corner, where res low also asks more current
of mirror 2, and the tone DC loop crossed at 18.5 kHz. A stack of eight
units beside the pull's series pair lifted the trim by about 1 uA at every
corner, and dcloop_ac read 21.2 to 34.2 kHz and 60.6 to 72.4 degrees. A
lift of 1.4 uA gave 22.1 kHz and 59.8 degrees at slow, so the window of the
DC loop's gain over the corners is narrow. The pull that was kept is the
7.5 uA of 3.58, which the trim range at ss, 1.62 V and -20 C asked for.
With it and C_dc of 2.2 pF, dcloop_ac read 58.3 degrees at 37.4 kHz at
slow, and C_dc of 2.4 pF gives 60.5, 66.2 and 72.3 degrees at 34.7, 28.8
and 22.1 kHz at slow, typical and fast.

3.55 Envelope step and the DC target
------------------------------------

The DC target is 20/29 of vref, so the 10 % step of vref in the step bench
also moves the tone DC by 62 mV. The target tap settled with a time constant
near 7.5 us (3 MOhm with 2 pF and the divider's sidewall), and the tone DC
followed it a few microseconds later. The envelope step then read 4.6, 19.7
and 5.9 % at typical, slow and fast, and 36.2 and 34.7 % at ff and ss at
1.62 V and 85 C.

The waveforms (step on a copy of the bench with vtgt, vsns, vtr, vflt and
vint saved) place the path in the amplifier's operating point. The ratio of
the tone's amplitude to vrect held within 0.1 % while the DC moved, so the
rectifier is not in the path. While the DC rose after the up step at
typical, vflt sat up to 12 mV above vref and vctl fell by 1.5 mV. The
opened loop (loop_ac on a copy with vref, vctl and a DC current into the
tone as parameters) gains 0.014 dB at the tone for the 62 mV step, as much
as 1.3 mV of vctl. About three quarters of it comes from the tone DC
itself, because the output conductance of the sink's 15 uncascoded units
falls from 9.7 to 9.2 uS. The rest comes from the trim's 2 uA less into
mid. The Wien network and the DC loop's own load on the tone do not change.
The amplitude loop takes up a gain change only through its integrator, whose
gm over C_int is near 7200 per second, so the error on vflt follows the rate
at which the DC moves. At 1.62 V the DC moves the gain the other way, and
at ff and 85 C by five times or more what the opened loop reads in small
signal there (0.013 dB for the step, as at typical). vflt stayed 29 mV short
of vref for the whole 25 us of the up step at that crossing. The larger part
is therefore an effect of the swing, most likely the crest of the tone near
1.0 V against the headroom of mirror 2's output, and it was not traced
further.

The sink's conductance is part of the amplifier and was not changed. The
target tap now carries 16 pF in eight 2 pF units instead of one, which puts
its time constant near 50 us, eight times the 6 us of the amplitude loop's
zero, and the DC moves at about a seventh of the former rate. The tone DC
still follows vref, through the same 14 MOhm divider. The attempt is given
below, from the copy of the step bench at each point. The figures before at
fast and at the two passive crossings are those of the sign-off run and of
make crossings, as recorded in the README and the design review.

.. list-table::
   :header-rows: 1
   :widths: 30 24 46

   * - Cause found in the waveforms
     - Change
     - Envelope step, %
   * - The DC follows the vref step within about 10 us and moves the loop
       gain through the sink's conductance, and at 1.62 V through the swing,
       faster than the amplitude loop's integrator follows
     - Target tap at 16 pF instead of 2 pF
     - 4.2, 11.2 and 0.37 at typical, slow and fast, from 4.6, 19.7 and
       5.9. 0.12, 1.1, 6.8 and 0.71 at ff 1.62 V 85 C, ss 1.62 V 85 C,
       ss passives low and ff passives high, from 36.2, 34.7, 9.1 and 6.8

The DC still moves inside the step's 25 us. At the end of the up step at
typical and fast vflt stands 4.4 and 5.5 mV above vref, about 0.5 % of the
amplitude, and at the two hot crossings 11 and 8 mV below it.

The tap's kick at power-up (3.47) comes while vdda ramps, before pd_n
rises. It lifts the tap by 9 mV at typical, about 150 fC, of which the
hold's follower gates give 90 fC and the OTA's gate the rest, as its tail
node follows up to 0.35 V in power-down (a 4 us copy of osc with the tap,
the tail node and the current into the hold's tap port saved). With 16 pF
the kick decays with 50 us instead of 7 us. The tap then reads 0.629 V at
go and 0.624 V over the settled window of osc, and the tone DC reads
0.622, 0.633 and 0.633 V at typical, fast and ff at 1.62 V and 85 C, from
0.618, 0.628 and 0.630 V (osc on a copy with the tap measured). The fast
corner now holds the tone_dc row by 2.5 mV. THD reads -46.9, -42.6 and
-36.9 dBc there, as before. With vdda already up, pd_n moves the tap by less
than 1 mV, and wake at fast reads 16.6 us and start_pct 77 %, as before.
dcloop_ac reads 69.0, 63.0 and 71.3 degrees at 25.4, 31.6 and 23.4 kHz at
typical, slow and fast, within half a degree of before.
Because the tap settles with 50 us, vref must be present for about 0.25 ms
before enable. The capacitor adds about 8000 um2 of MIM.

3.56 Damping of the amplitude loop over the corners
---------------------------------------------------

In the release before the DC loop the envelope step read 7.8, 15.2 and
0.13 % at typical, slow and fast. vctl settles at 0.77, 1.09 and 1.41 V, but
vb_div moves with it, and vctl stands 22, 3 and -32 mV from vb_div, where
the divider's pair runs near the middle of its curve. The slope of the loop
gain against vctl at the settled vctl is 0.0109, 0.0110 and 0.0094 dB/mV at
slow, typical and fast, so the divider is not the cause of the spread.

The small-signal amplitude loop was built from two AC runs on copies. The
envelope grows at a rate of delta over tau_g for a loop-gain error of delta
nepers, where tau_g is the group delay of the opened oscillator loop at the
tone (loop_ac), so the plant from vctl to vflt is vref times the slope over
s tau_g. The integrator's transfer from vrect to vctl was read on a copy of
caetone_integ with R_out and its filter at vrect, the divider on vctl and
vint held at vpre through a choke. The loop is nearly the same at every
point, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone, MHz
     - Slope, dB/mV
     - tau_g, ns
     - Crossover, kHz
     - Phase margin, degrees
   * - typical
     - 1.945
     - 0.0110
     - 51
     - 160
     - 65
   * - slow
     - 1.650
     - 0.0109
     - 68
     - 127
     - 67
   * - fast
     - 2.380
     - 0.0094
     - 41
     - 154
     - 64
   * - ff, 1.62 V, 85 C
     - 2.349
     - 0.0094
     - 50
     - 125
     - 64
   * - ss, 1.62 V, 85 C
     - 1.533
     - 0.0091
     - 74
     - 92
     - 68

The spread comes from the amplitude's own limiting, which the plant above
leaves out. The step is carried by the integrator's proportional kick in
the first 1.5 us, and the plant predicts the amplitude from the integral of
vctl over that time. In the step runs of 3.55 the amplitude reached 80, 71
and 57 % of that prediction at slow, typical and fast, and 73 and 52 % at
ss and ff at 1.62 V and 85 C. The shortfall is read as the amplifier's gain
falling as the swing grows. It is largest where the amplifier is least
linear (fast, and ff at 1.62 V and 85 C, where THD is also worst), and there
the envelope settles from one side without overshoot. At the slow corner
the amplifier is the most linear of the three (THD -49.6 dBc), the plant is
close to a pure integrator, and the type-2 loop's own overshoot shows. The
step reads 11.2, 4.2 and 0.37 % at slow, typical and fast, in that order.
At ss, 1.62 V and 85 C it reads 1.1 %, where the loop is the slowest of the
five (92 kHz).

The cause lies in the amplifier's large-signal gain, which also sets THD,
so it was not narrowed. The loop filter was not changed. A lower zero would
damp the slow corner but slow the integrator, which is what takes up the DC
moves of 3.55 and the start, and a larger R_z raised THD (3.18).

3.57 Crossover of the DC loop against the trim current
------------------------------------------------------

The DC loop's gain follows the trim's transconductance, and the trim runs at
whatever current the tone DC needs. R2's res corner moves the DC that the
amplifier's currents give, and the trim takes it up. At ss, 1.62 V and
-20 C with res low the trim carries 1.14, 0.30 and 1.46 uA (gm 17, 5.6 and
21 uS) at vctl 0.1 V below, at and 0.1 V above vpre, and at ff, 1.98 V and
85 C with res high it carries 10.0 to 10.4 uA (55 to 57 uS), from
operating points of the dcloop_ac decks. dcloop_ac reports the crossover at the worst
margin, 13.6 kHz at +0.1 V, but at vctl equal to vpre the loop crosses at
3.7 kHz with 88 degrees. The crossovers then span more than eight times,
more than the row's range of five, so no choice of C_dc or of a zero meets
it at both ends.

A trim with 40 kOhm of res_high_po_1p41 (four units of R2's kind) in its
source was run on a copy of the cell, with C_dc unchanged. The crossover
read 8.5, 8.5 and 8.2 kHz at typical, slow and fast, a spread of 1.04
against 1.35. With res high at ff the trim ran out of range (8.8 uA with
vtr at 0.02 V, tone DC 0.662 V), and with res low at ss the point at vpre
still crossed at 3.0 kHz. It was not kept. The trim's range has to be
centred on the res corner before its gain can be made to track it.

3.58 Trim range at ss, 1.62 V and -20 C with res low
-----------------------------------------------------

Under 8 mismatch samples at this crossing the tone DC read 0.588 to
0.632 V (a copy of osc saving the tone, vsns, vtgt, vtr and mid, run with
signoff sim at slow_passives_low). The samples split in two groups. In
samples 2, 4 and 7 the trim gate settled between 0.83 and 1.14 V and vsns
sat within 5 mV of vtgt. In samples 1 and 5 the trim gate rose from 1.17
to 1.34 V and 1.52 V while the tone stayed at 0.594 V, so the trim was
already off and the loop had run out of range on the side that raises the
tone. In samples 3, 6 and 8 the trim gate sat near 1.0 to 1.2 V, where
the trim carries little current and its gm is small, and the tone still
moved by 0.2 mV/us at 50 us.

The trim can raise the tone by no more than the fixed pull, about 5 uA at
mid or 17.5 uA at the tone. With res low the tone's DC resistance is lower,
so the same pull buys less voltage. The open-loop DC of each sample was not
run, so the share of mirror 2's mismatch at this crossing is not known.
The loop gain falls with the trim current as the trim nears the edge of
its range, which is why the loop settles slowly in the samples near it.

The fixed pull is now 7.5 uA, a pair and a stack of four of the same
10 uA unit, so the trim sits near 2.8 uA at this crossing instead of
0.3 uA. The same 8 samples then read 0.618 to 0.628 V (sigma 3.3 mV),
every one inside 0.62 V +-15 mV, with the tone still tracking vtgt as its
power-up kick decays (3.55). The extra 2.5 uA of trim costs about 4.5 uW
at typical.

With mirror 2's cascode change of 3.52 merged, make mismatch-long read
0.586 to 0.628 V for the same 8 samples, one sample again below the
window, so the trim's range at this crossing depends on mirror 2's DC as
well as on the pull. The case stands in ``signoff/pending``.

3.59 Run time of the sign-off
-----------------------------

The drift bench searched its code one run at a time, eight runs of 25 us in
a row, about 15 minutes at typical on its own, which made it the longest
single job of the sign-off run. It now runs every code that the next two
search decisions can ask for side by side, three at a time, then the cold
and hot runs together. The same code and figures came out in 9.3 minutes
(signoff sim drift at typical, before and after). The model search of trim
had slowed thirty times once the kick came from go, because a derivative of
V(go) carried the bridge's solver noise into the model's states (the model's
kick now follows the saturated logic level). trim's run of the transistors
stops at 40 us and is measured over 30 to 40 us, since wake is near
10 us or less at every corner. .ci/run on a clean clone then took 1678 s, from 2272 s, with
the spec benches at 1166 s and the faults at 501 s. make crossings and
make mismatch-long were running beside it at the lowest priority, so the
figure is an upper bound.

In the work on the comparator (3.60) step took 29.3 minutes at
typical with three other runs beside it (signoff sim step), against the
30 minutes that signoff gives a run, and in a whole sign-off run with
recorded runs beside it step timed out at all three corners and the drift
command at typical. Both benches now have 60 minutes. The comparator
change did not slow the simulation: 12 us of osc at typical took 204.8 s
with the new cell and 204.9 s with the old one, side by side.

3.60 Comparator trip at the fast corner
---------------------------------------

osc never toggled at the fast corner and at several hot or high-supply
points, so the watchdog ended the search with fault and code 11 (+19 % at
fast). The comparator alone on the bias cell (cmp, a +-10 uA triangle)
showed why. With equal 2 uA limits on both sides of the starved stage, the
two limits overlapped over most of the supply and the stage had gain only
where one input device left its limit, so the level at which i_cmp
crossed zero current moved from 0.92 V at slow to 1.29 V at fast (cmp with
i_cmp and z saved). The followers hold z within a gate-source voltage of
i_cmp, so z swung 1.06 to 1.73 V at fast, and the first output inverter
(regular PMOS of 1/0.35) tripped below all of it.
At typical osc switched only at +2.3 uA, half the copy's peak. Earlier
runs with that PMOS four and eight times wider changed nothing, and a
low-threshold one tripped at the crossings but not at fast, since the
level of z still moved with the corner.

Each attempt below was run with the cmp bench at the three corners and
with osc at fast (signoff sim, extracted leaves).

* A copy of the gain stage in place of the plain inverter, with the
  stage's source at twice its sink (two vbp units against one vbn unit),
  so the trip is always where the PMOS input carries the sink's current.
  cmp tripped within 0.02 uA at every corner, and osc gave one edge per
  tone period. The amplifier's own H3 rose from -67.4 to -58.0 dBc at
  fast. The review of the change (design review, section 9) found that
  i_cmp rested 0.25 V under vdda at fast and swung 0.54 V for +-5 uA.
* Regular-threshold inputs put the rest level about 0.95 V under vdda, XMfp
  in its own well, and 50 fF on z for the clamp's margin. i_cmp moved at
  most 66 mV for +-5 uA at DC, but THD fell to -47.1, -44.6 and -42.0 dBc
  at typical, slow and fast (a make test stopped once osc had run), with the
  amplifier's H3 at -46.6 dBc at fast. On the bias cell alone (a copy of
  cmp with a 2 MHz tone and vbp saved), vbp carried 60 to 240 uV at three
  times the tone, against 6 to 8 uV with the old cell. The four source
  units and the copy's sink swing between triode and saturation at every
  edge, and their channel charge kicks vbp, which carries the amplifier's
  input bias.
* The sources on pd instead of vbp (a small regular PMOS, fully on while
  enabled) and sinks of 0.42/1 bring the kick on vbp back to 4 to 13 uV.
  With the low rest level of the second attempt, z took tens of
  nanoseconds to cross the followers' gap through 20 fF, and i_cmp dipped
  to 0.18 V at slow during each crossing (osc at fast read -42.9 dBc).

The cell keeps the third attempt's sources and sinks with the first
attempt's low-threshold inputs and no capacitor. cmp trips within
0.025 uA at the 27 points of tt, ss and ff, 1.62 to 1.98 V and -20 to
85 C (make cmp-grid), and within 0.035 uA under 8 mismatch samples at each
corner. osc reads -47.5 and -44.1 dBc at slow and fast with one edge per
tone period (signoff sim osc), and the clamp keeps 53 to 60 degrees. The
rest level stays high at fast, 0.34 V under vdda at +5 uA, as it was
before the change, and the negative half is clamped only once z reaches
vdda (design review, section 9, C1 and C2).

4 Harmonics by stage
====================

The amplifier's own harmonics are printed by osc as amp_h2_dbc and
amp_h3_dbc, from its output current less its linear gain times its input
current. The loop lifts them about 4 dB into the tone. The first cut's
stage budget, from 0 V sources in each branch, is kept below as the
starting point, relative to the signal at each point.

.. list-table::
   :header-rows: 1

   * - Stage
     - Typical
     - Slow
   * - input stage and mirror 1 main path, into mid
     - -52.0
     - -50.5
   * - divider, signal and replica pairs together, into mid
     - -48.3
     - -45.5
   * - mirror 2
     - -52.0
     - -45.1
   * - output sink
     - -55.0
     - -51.9
   * - whole amplifier
     - -44.8
     - -40.2

The same split of the previous release, before the vbp feed and diode
changed (section 7.4), is given below, from device currents saved
on a copy of osc (schematic), each referred to the amplifier's output
fundamental, in dBc. The sink's share enters the output with the opposite
sign, so it partly cancels the others.

.. list-table::
   :header-rows: 1

   * - Share of H2, dBc of the output
     - Typical
     - Slow
     - Fast
   * - input stage and mirror 1 main path, from the input current
     - -49.3
     - -48.1
     - -49.2
   * - both divider pairs, from the input current
     - -53.1
     - -58.0
     - -51.8
   * - mirror 2, from its input current
     - -53.4
     - -52.2
     - -49.2
   * - output sink, all of its current at twice the tone
     - -44.4
     - -42.3
     - -46.7
   * - whole amplifier
     - -51.7
     - -77.2
     - -47.5

The shares do not add in phase. At the slow corner the sink's share
cancels the rest almost exactly, so the whole amplifier reads -77 dBc there
and H3 (-57 dBc, extracted) sets the tone's THD. The divider's share is the
product of vctl's ripple at the tone with the signal (3.31). Before the
rectifier's NMOS mirror was made smaller and C_p larger, it read -47.8 dBc at
typical and -48.0 dBc at fast, and was the largest share that added. At the
fast corner mirror 1 and mirror 2 are now the largest. With equal arms and
K = 3, the Wien network returns twice the tone with a loop gain of 0.89 at
-27 degrees, so the loop lifts the amplifier's own H2 by about 7 dB, and the
network's impedance, which falls 4 dB from the tone to twice the tone, takes
part of it back. In osc the tone's H2 stands 4 to 5 dB above the
amplifier's own, which osc on the extracted core reads as the whole amplifier at -52.0, -80.3 and -46.2 dBc at typical, slow and fast.

5 Mismatch
==========

The kit gives the threshold spread of one device as a slope over the square
root of its gate area: 3.36 mV um for nfet_01v8, 5.46 mV um for
nfet_01v8_lvt, 5.86 mV um for pfet_01v8 and 13.9 mV um for pfet_01v8_lvt.
A current ratio then spreads by gm/ID times the threshold difference of its
two sides. The devices that set the amplitude are estimated below, each as
1 sigma of the amplitude.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 24

   * - Ratio
     - Devices a side
     - Threshold difference
     - gm/ID
     - Amplitude, 1 sigma
   * - rectifier copy of mirror 1
     - 5 against 20 units of nfet 1.5/1.5
     - 1.12 mV
     - 11.5
     - 1.3 % of its DC, about 0.7 % of its signal
   * - DC cancellation of the copy
     - 3 against 12 units of pfet_lvt 8/2
     - 2.24 mV
     - 8.5
     - 0.28 uA into the rectifier, 0.1 % of the mean
   * - negative half, PMOS mirror
     - 2 units of pfet_lvt 12/6
     - 1.64 mV
     - 9.2
     - 1.5 % of its half, 0.75 %
   * - positive half, NMOS mirror
     - 2 units of nfet_lvt 4/4
     - 1.36 mV
     - 14
     - 1.9 % of its half, 1.0 %
   * - positive half, PMOS mirror
     - 2 units of pfet_lvt 8/8
     - 1.74 mV
     - 7.2
     - 1.3 % of its half, 0.6 %
   * - OTA pair
     - nfet_lvt 8/4
     - 1.36 mV
     - 27
     - 1.4 mV on vrect, 0.15 %
   * - OTA load, degenerated
     - pfet_lvt 8/8 with 2.5 MOhm
     - 2.46 mV
     - 17
     - 0.8 nA, 4.3 mV on vrect, 0.5 %
   * - OTA tails
     - five nfet 1/10 in series
     - 0.67 mV
     - 5.4
     - 0.3 nA, 1.8 mV on vrect, 0.2 %

The gm/ID of each device is read from an operating point at typical: mirror 1
and the cancellation in the loop_ac arrangement, the rectifier's mirrors with
each half alone at the rectified mean of 3.37 uA, and the OTA at balance.
The threshold difference is the root sum of the two sides. A DC current into
the rectifier moves the mean of a full-wave rectified sine only in second
order, but it adds (4/pi) times itself at the tone, so the DC cancellation
sets part of the ripple at the tone under mismatch and the spread of THD.
R_out and R1 are not estimated here.

The sum is about 1.6 % of the amplitude (1 sigma), which the range of
282 to 318 mV holds at 3.6 sigma. The 8 samples of osc at typical give
291.2 to 300.8 mV in the sign-off run of this release. They gave 292.7 to
307.0 mV before the vbp feed and diode changed (section 7.4), and 293.3 to
308.6 mV (1.6 % for 1 sigma) with the draws of the release before.

6 Extraction
============

The figures of osc on the extracted leaves are compared below with the same
bench on the schematics, both from the previous release, before the vbp
feed and diode changed (section 7.4). The schematic runs carry
none of the leaves' own wire loads, which the extraction replaced.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - frequency, MHz, schematic / extracted
     - 2.056 / 2.013
     - 1.723 / 1.696
     - 2.471 / 2.400
   * - amplitude, mV
     - 297.0 / 297.7
     - 293.1 / 295.5
     - 304.7 / 305.3
   * - THD, dBc
     - -47.8 / -46.9
     - -58.9 / -51.5
     - -43.0 / -41.9
   * - amplifier's own H3, dBc
     - -66.5 / -59.8
     - -67.2 / -57.2
     - -56.1 / -58.3
   * - start, us
     - 11.9 / 12.2
     - 16.5 / 11.9
     - 19.9 / 19.2

Three figures move by more than 1 %.

* The frequency falls 1.6 to 2.9 %. The drawn amplifier puts 156 fF of
  wiring on in and 96 fF on out, which load the network, where the schematic
  had 30 fF estimates on each. osc at slow with one leaf extracted at a time
  reads -1.4 % for the amplifier and under 0.1 % for the rectifier and the
  divider. The search takes it up, and the default code still gives
  2.013 MHz at typical.
* THD at the slow corner rises by 7.4 dB, because the amplifier's own H3
  rises from -67 to -57 dBc. With one leaf extracted at slow, the
  amplifier's own H3 reads -60.7 dBc with the amplifier's layout and
  -58.8 dBc with the rectifier's, and -67.3 dBc with the divider's. The
  rectifier's layout changes no device of the amplifier, so its share comes
  back through vctl, where the divider mixes the ripple at twice the tone
  with the signal into the third harmonic. The amplifier's share was not
  split further.
* The start at the slow corner falls from 16.5 to 11.9 us. The start is set
  by where the kicked tone lands against the network's ringing (design
  review, section 5.1), so it moves with anything that shifts the phase of
  that ringing. Which part of the extracted wiring shifts it was not traced.

An earlier draw of the rectifier put 91 fF of wiring on yhi and ylo, the two
conveyor gates, and moved both THD and frequency. They now carry 31 and
28 fF.

7 Attempts on rows and targets
==============================

The rows that the first whole circuit missed at a corner are met now, each
after the attempts below. The design targets of the corner work, THD of at
most -44 dBc at every corner and in every mismatch sample and wake near
10 us, are not all met, and their attempts are recorded with the rest. Each
figure is from osc or wake at the corner named, on the extracted core unless
it says schematic.

7.1 THD
-------

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Cause found in the waveforms
     - Change
     - THD, typical / slow / fast
     - Result
   * - Every mirror modulated by 0.5, vctl at the tone behind R_z
     - Amplifier at 1.5 times its currents, gate buffer on vctl, OTA
       degeneration in pieces (3.23, 3.25, 3.26)
     - -43.1 / -48.5 / -39.9, from -38.1 / -34.9 / -36.5
     - thd met at typical and slow
   * - Input bias 9 % low through a bias diode in another model bin, tone
       DC at 0.44 V
     - Bias diode in the amplifier's 8/2 units, exact DC cancellation
       (3.19, 3.20)
     - -43.2 / -49.3 / -40.7
     - thd met at every corner, -44 missed at typical and fast
   * - Divider pair taken to be in moderate inversion at the peaks
     - Divider in 8 units of 10/1 a side instead of 4
     - -42.4 at typical, -40.2 at fast
     - worse, and the stage split showed the divider's share came from
       vctl's ripple, so the change was reverted
   * - Ripple at the tone on vctl from the rectifier's unequal halves,
       mixed by the divider (3.31)
     - NMOS mirror of the rectifier at 4 x 4 um, C_p of 0.5 pF
     - -46.9 / -51.5 / -41.9
     - -44 met at typical and slow, missed at fast by 2.1 dB

The fast corner stayed 2.1 dB short of the -44 dBc target, and the thd row
of the specification held with 1.9 dB to spare there. With the vbp feed and
diode of section 7.4, THD reads -46.7, -49.1 and -42.2 dBc, so the fast
corner is 1.8 dB short of the target. The 8 mismatch samples read -51.1 to
-44.7 dBc two releases back, -49.6 to -36.8 dBc in the previous release and
-48.1 to -42.4 dBc in this one, each with its own draws (section 7.4).
With the changed comparator (3.60), THD read -48.4, -47.5 and -44.1 dBc
in the sign-off run, so the fast corner now meets the target by 0.1 dB,
and the 8 samples read -49.5 to -44.2 dBc. The amplifier's own H2 at fast
fell from -47.3 to -48.5 dBc with that change, for a reason that was not
traced.

7.2 Wake
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Cause found in the waveforms
     - Change
     - Wake, typical / slow / fast, us
     - Result
   * - Kick smaller than the network's ringing at pd_n
     - Kick of 1.5 pF (3.17)
     - 18.0 / 21.9 / 20.4 with R_z at 240 kOhm
     - missed at slow and fast
   * - Start far from the settled K, and C_int slewing near 3 mV/us
     - Preset at alpha 0.4, 80 uA buffer with wide switches, slew diodes,
       OTA at 90 nA (3.27), with the amplifier of that time
     - 15.0 / 15.1 / 13.1
     - met
   * - No new cause. The amplifier's DC errors were removed (3.19, 3.20)
     - None in the start path
     - 9.6 / 11.3 / 16.7
     - met, near 10 us at typical and slow

The third line is from wake before the rectifier's NMOS mirror and C_p
changed, and the sign-off run of that release read 7.7, 10.0 and 16.6 us.
With the tone DC loop and the hold, wake read 8.9, 11.0 and 16.8 us and the
start landed at 56, 40 and 77 %. The one-edge kick from go, the divider
gate at its preset through the hold and the start boost (3.49) bring the
sign-off run of this release to 9.0, 9.0 and 3.6 us, with the start at
89.8, 86.0 and 114.2 % after mirror 2's cascode change (3.52).

7.3 Amplitude over corners and mismatch
---------------------------------------

The amplitude read 303.5, 348.1 and 288.3 mV at typical, slow and fast, and
266.7 to 318.9 mV over the mismatch samples. Cascoded unit mirrors in the
rectifier and the copy (3.21, 3.22) and exact DC cancellation (3.20)
brought it to 297.7, 295.2 and 305.4 mV, inside 300 mV +-3 % at every
corner, and to 294.7 to 305.9 mV over the samples. The OTA's offset fell
with its degenerated load (3.24). The sign-off run reads 298.0, 296.4 and
305.8 mV, and 291.2 to 300.8 mV over the samples.

7.4 THD under mismatch
----------------------

The sign-off run of the previous release read -49.6 to -36.8 dBc over the 8
samples of osc at typical, where the same core had read -51.1 to -44.7 dBc
one release before. The draw of each sample follows the order of the
devices in the netlist, and the logic wrapper ahead of the core had gained a
bridge and a buffer, so every device of the core drew other values. Sample 7
missed -40 dBc. Its tone DC was 0.50 V instead of 0.62 V, its trough reached
0.207 V and its frequency was 2.050 MHz instead of 2.013 MHz. The
operating point of the same sample with the tone stopped put the DC
within 23 mV of typical, and the oscillation pulled it further down as the
sink left saturation at the trough. 10 uA added into the
tone on a copy of that run lifted the DC to 0.58 V and THD to -43.1 dBc, and
the frequency returned to 2.016 MHz. The tone DC is the difference of 210 uA
from mirror 2 and 150 uA of sink in R2 and the load, and it spread 63 mV
(1 sigma) over those 8 samples. THD is lowest near 0.60 V and falls off on
both sides, near the trough by the sink and near the crest by the output
cascode of mirror 2.

The attempts are given below. Attempt 2 adds devices to the bias, which is
placed ahead of the amplifier in the netlist, so its samples draw other
values than those of attempt 1. The two are compared on the spread of the
tone DC and on the worst sample, not sample by sample.

.. list-table::
   :header-rows: 1
   :widths: 26 24 30 20

   * - Cause found in the waveforms
     - Change
     - THD, typical / slow / fast, and the 8 samples
     - Result
   * - Sink out of saturation at the trough in sample 7 (tone DC 0.50 V)
     - Sink of 14 units instead of 15, tone DC about 90 mV higher
       (signoff sim of osc at typical, slow and fast with 8 samples)
     - -43.4 / -42.8 / -40.2, samples -44.4 to -39.5
     - worse at every corner and one sample misses, reverted
   * - Tone DC spread of 63 mV, estimated to come from the vbp feed and
       diode, one and two units against the 15 of the sink and the 12 of
       the input bias
     - Feed and diode at four times the gate area, each unit replaced by
       two series pairs in parallel (signoff sim of osc at typical with 8
       samples, slow and fast, then the sign-off run)
     - -46.7 / -49.1 / -42.2, samples -48.1 to -42.4
     - met in every sample of the row, tone DC spread 39 mV. With 40
       samples the spread is 55 mV and 2 samples miss (-36.2 dBc), so the
       spread was not reduced. Kept for the corner trend that it removed

Attempt 1 shows that moving the DC does not help, because the window in
which THD holds is about as wide as four sigma of the DC. The spread was
then estimated from the kit's threshold coefficients, as in section 5, for
the bias chain alone. The sink and the bias of the input share vbn, so an error
of the reference diode moves both currents alike and the DC only by its
share of 60 uA. Two groups do not share it. The vbp diode was two
pfet_01v8_lvt units of 8/2 (13.9 mV um), against the 12 units of the input
bias, which gives about 2.7 mV of threshold difference, about 2 % of the
210 uA of mirror 2 and 45 mV of tone DC (1 sigma). The single 4/2 unit that
fed the vbp diode from vbn, against the 15 units of the sink, gives about
1.4 % of 210 uA and 30 mV. Together they give about 54 mV.

Attempt 2 puts four times the gate area into both places. Each unit of
the feed and of the diode is now two parallel pairs of units in series, so
the ratio against the 12 input units and the 15 sink units is kept and
both are drawn from the same units. The estimate above falls to about
31 mV, and the 8 samples of the sign-off run spread 39 mV, from 0.568 to
0.670 V, with the worst THD -42.4 dBc in sample 1 at 0.568 V.

Eight samples cannot tell 39 from 63 mV, so osc was run with 40 samples at
typical (the commands of ``make mismatch-long``, run by hand). The tone DC
spreads 55 mV (0.508 to 0.732 V), and THD misses -40 dBc in samples 27 and
10 (-36.2 dBc at 0.508 V). The estimate was wrong about the cause. The
operating point of each sample with vctl held at 1.09 V and the code at 11
(``benches/recorded/dc_shares.py`` on those 40 samples) gives a tone DC
that follows the oscillating one within 4 mV (1 sigma), so the spread is
static, and it splits the change of the output's DC current by mirror as
below. This does not bear out the reading of sample 7 of the previous
release above, in which the oscillation itself pulled the DC down. That
operating point was not repeated with this release's draws.

.. list-table::
   :header-rows: 1

   * - Share of the tone DC current
     - 1 sigma, uA
     - Share of the variance, %
   * - mirror 2 ratio (2 units of 12/0.5 against 7)
     - 5.12
     - 79
   * - input bias (vbp chain and the 12 units)
     - 4.65
     - 28
   * - mirror 1 and the steering
     - 1.65
     - 10
   * - sink
     - 3.48
     - -17
   * - all (about 10 mV of tone DC per uA)
     - 5.76
     - 100

The sink and the input bias share vbn and partly cancel, as designed. The
amplitude loop takes up every gain error of the mirrors in the tone's
path by moving alpha, which is why vctl and the tone DC correlate (r of
-0.85 over the 40 samples), but the divider's DC replica keeps alpha out
of the DC, so the same errors stay in the DC. Mirror 2's short diode is
the largest term, which attempt 2 did not touch. The next attempt is
mirror 2 at four times its gate area at the same density (12/0.5 units
made 24/1), which needs the drawn amplifier and a check of the pole at
mid, or a loop that holds the tone DC. Neither was built in this release.
An operating point of the same 40 samples with the schematic amplifier,
run by hand, gives a spread of 50.2 mV as drawn and 37.9 mV with mirror 2
at 24/1, and moves the nominal DC by -15 mV. Mirror 2 alone would then put
the low tail near 0.47 V at three sigma, so the loop on the tone DC is the
stronger next step.

Attempt 3 is the loop on the tone DC (sections 3.42 to 3.47). With the
same commands of ``make mismatch-long`` on the core with the DC loop and
the hold, the 40 samples at typical read a tone DC of 0.615 to 0.627 V
(2.5 mV, 1 sigma) and THD of -51.5 to -41.6 dBc, so every sample meets
-40 dBc and thd_mismatch_40 is closed. The samples' draws differ from those
of attempt 2, since two leaves were added to the netlist. The same run
reads an amplitude of 289.6 to 305.6 mV and a power of 0.787 to 0.852 mW.
``benches/recorded/dc_shares.py`` on these samples gives a tone DC spread
of 1.8 mV with vctl held, and each mirror's share is now taken up by the
trim, so its shares no longer sum to the DC's variance.

The pairs also remove a corner trend. The drain of the single feed sat at
vbp, which is 0.77 V at ss, 1.62 V and -20 C and 1.46 V at ff, 1.98 V and
85 C, so its current followed vbp by channel-length modulation, and the
input bias read 59.2, 61.7 and 63.8 uA at slow, typical and fast (an
operating point of the bias alone with the 12 input units at 0.95 V, run
by hand with the kit's tt, ss and ff models outside the benches). In the
series pair the lower device holds 50 to 63 mV and the upper one takes the
drain, so the input bias reads 60.6, 61.2 and 61.8 uA. The tone DC at slow, typical and fast moved from 0.58, 0.62 and
0.69 V to 0.62, 0.61 and 0.64 V (osc), and THD at the four crossings of
the design review from -36.7 to -40.3 dBc to -40.1 to -42.8 dBc.

7.5 THD at the crossings
------------------------

The crossings of the design review (sections 5.2 and 5.3) are outside the
specification's three corners, and their attempts are given below. Each
figure is from make crossings at the default code, or make trim-crossings
at the chosen code, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 26 24 30 20

   * - Cause found in the waveforms
     - Change
     - THD at the four crossings, and at the chosen code at ss, 1.62 V,
       85 C
     - Result
   * - Tone DC following the res corner and vbp (0.48 to 0.88 V), and the
       amplifier's own H2 at 1.62 V and 85 C (-41 dBc)
     - vbp feed and diode as series pairs (section 7.4)
     - -40.1 to -42.8 dBc, from -36.7 to -40.3, and -39.4 dBc at code 1,
       from -35.9 at code 2
     - met at the default code, missed by 0.6 dB at the chosen code
   * - Tone DC spread under mismatch and over the res corner
     - Tone DC loop at 0.62 V with the hold (section 7.4)
     - -37.1, -44.1, -42.5 and -45.5 dBc at ff 1.62 V 85 C, ss 1.62 V
       85 C, ss passives low and ff passives high, at a DC of 0.620 to
       0.630 V. Chosen code not rerun
     - better at three crossings and under mismatch, worse by 3 dB at ff,
       1.62 V and 85 C
   * - Mirror 2's output device out of saturation at the crest and its
       input cascode in triode at ff, 1.62 V and 85 C (3.52)
     - Mirror 2's cascodes at half their current density, vbpc from a 2/2
       diode below 20 kOhm (3.52, 3.53)
     - -41.9, -54.0, -41.8 and -49.6 dBc, and -53.8 dBc at code 1 (make
       crossings and make trim-crossings of this release)
     - met at every crossing and at both chosen codes

At ff, 1.62 V and 85 C the DC was 0.59 V before the loop, and the loop
lifts it to 0.63 V, where the amplifier's own H2 rises from -44.6 to
-41.3 dBc. With the target tap moved up the divider by one and two pieces
on a copy of the cell, osc at that crossing read -39.2 dBc at a DC of
0.609 V and -41.2 dBc at 0.589 V, about 1 dB for every 10 mV. The target
stays at 0.62 V in this release, because a lower one was not run at the
other crossings or under mismatch. With mismatch at ss, 1.62 V and -20 C
and res low, the 8 samples now read -44.3 to -40.9 dBc.

The first attempt's note follows. At code 1 the tone runs at 2.037 MHz, and
its H2 at code 0 of the same crossing lies 64 degrees from the phase of a
clipped crest or trough (make code-sweep at that crossing, read from the
waveform), so it is not a plain loss of headroom at one peak. Its cause
was not traced further. With mismatch at ss, 1.62 V and -20 C and res low,
4 of 8 samples miss (design review, section 6). The case stands in
``signoff/pending`` as crossings_thd.

8 Open design work
==================

The items below are known and not yet fixed.

* THD at the fast corner meets the -44 dBc target by 0.1 dB (sign-off
  run). Mirror 2's own H2 is its largest share there, and the Wien
  network's weak selectivity at twice the tone lifts it into the tone.
* The comparator's input rests 0.34 V under vdda at ff, 1.98 V and 85 C
  and swings 0.52 V for +-5 uA there, so the copy's PMOS cascode can leave
  saturation and the negative half is clamped only once z reaches vdda
  (3.60).
* The start lands within +-15 % at the three corners (86.0 to 114.2 % in
  the sign-off run) but at 68 to 115 % at the crossings, and wake reads
  15.5 us at ss, 1.62 V and 85 C. After the first swings the envelope dips
  to 220 mV at typical and 135 mV at slow before the loop settles (wake
  plot of the sign-off run). The preset is a DC replica of the divider and
  cannot follow the gain that holds 300 mV, and the kick follows vdda
  (3.49).
* With the bias edge 0.5 us late at the slow corner, C_int is still 0.23 V
  short of vpre at go, the kicked tone decays and no settled tone is left
  by 35 us (design review, section 5.1).
* The DC loop's gain follows the trim current, which the res corner sets
  (3.57), so its crossover spreads more than eight times over the
  crossings at vctl = vpre. Its margins at the three corners are thin
  (60.5 degrees at slow, 22.1 kHz at fast).
* The tone DC target tap takes 50 us to forget the kick of the vdda ramp,
  so osc reads the tone DC a few millivolts above the target at 40 to
  50 us (3.55). At ff, 1.62 V and 85 C it reads 0.6349 V against 0.635 V
  (make crossings of this release).
* The amplitude at the crossings reaches 291.0 and 312.0 mV, outside
  300 mV +-3 %.
