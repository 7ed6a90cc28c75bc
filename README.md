# Caetone

Caetone is a self-calibrating 2.000 MHz sine pilot-tone generator on SKY130
for the laser-driver die of an optical transceiver. A current-mode Wien-bridge
oscillator makes the tone. Its amplitude is held by a loop of a full-wave
current rectifier, a five-transistor OTA integrator and an NMOS current
divider that steers loop current away from the network, so the amplitude is
set by a 0.9 V reference and a ratio of res_high_po resistors. A slow loop
holds the tone's DC at 20/29 of the same reference by a trim current into
mirror 2, and a follower clamps the tone to that level until go releases
it and kicks it. SystemVerilog
control logic sequences each enable and searches the 5-bit capacitor code
by successive approximation against a 20 MHz reference.

This release holds the whole circuit in transistors at the typical, slow and
fast corners, with the tone DC loop and the hold, the amplifier, rectifier and divider drawn and extracted,
the Verilog-A model of envelope and frequency against code, the search with
its self-checking bench, reset test and OpenROAD flow, one search step
co-simulated on transistors, and the datasheet (`doc/datasheet.rst`). What
is not met stands in `signoff/pending`.

## 1 Block diagram

```
  ibias 10 uA    vref 0.9 V                        clk 20 MHz   en  load  code_in
      |              |                                  |       |    |      |
  +---v----+         |                             +----v-------v----v------v---+
  |  bias  |--> bias nets, vb_div, vpre            |  caetone_ctrl (SV, d_cosim) |
  +--------+         |                             +--+-----+------+------^-----+
                     |                               pd_n   go   code   | osc
  +-------------+  vctl  +---------+                  |     |      |      |
  |    integ    |------->|   div   |<--- steer        |     |      | +----+----+
  | OTA, C_int, |        +---------+     mid          |     |      | |   cmp   |
  | R_z, preset |                          |          |     |      | +----^----+
  +------^------+                   +------+-------+  |     |      |      | i_cmp
         | vrect                    |     amp      |--------------------+
  +------+------+     i_rect        | in       out |  |     |      |
  |    rect     |<------------------|              |  v     v      v
  +-------------+                   +--^--------+--+-------------------------+
                        trim into mid  |        |   wien: R1 C1 | R2 C2 banks |
  +-------------+  vtr  +----------+   +--------+---------------+------------+
  |   dcloop    |------>|   hold   |                            | tone
  | vtgt, sense,|       | follower |<---------------------------+
  | OTA, C_dc   |<------+ (go low) |                            v 1 pF || 50 kOhm
  +-------------+ vtgt  +----------+
```

## 2 Results

The table gives the figures of the sign-off run `signoff run
signoff/caetone.toml` of this release, made by `.ci/run` on a clean clone.
caetone_amp, caetone_rect and caetone_div are simulated from their
extracted layout in every bench, and the bias, network, integrator,
comparator, tone DC loop and hold from their schematics, with the core's
estimated wire loads between blocks. Each limit is the specification's.
Typical is tt, 1.8 V and 27 C, slow is ss, 1.62 V and -20 C, fast is ff,
1.98 V and 85 C.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| freq_error | trim.freq_error_pct | -3.5 to 3.5 % | 0.07 | -1.08 | 0.90 | met |
| model_agreement | trim.model_error_pct | -1.5 to 1.5 % | 0.09 | 0.34 | -0.09 | met |
| startup_calibrated | trim.startup_us | at most 120 us | 80.2 | 83.5 | 80.4 | met |
| function_typical | osc.freq_mhz | 1.93 to 2.07 MHz | 2.002 | | | met |
| amplitude, function_corners | osc.amp_mv | 282 to 318 mV | 297.8 | 296.6 | 305.6 | met |
| thd | osc.thd_dbc | at most -40 dBc | -48.4 | -47.5 | -44.1 | met |
| thd_fine (stretch) | osc.thd_dbc | at most -50 dBc | -48.4 | -47.5 | -44.1 | missed at every corner |
| thd_margin (project) | osc.thd_dbc | at most -44 dBc | -48.4 | -47.5 | -44.1 | met |
| startup | osc.start_us | at most 30 us | 10.7 | 11.5 | 5.4 | met |
| power | osc.power_mw | at most 0.85 mW | 0.804 | | | met |
| wake | wake.wake_us | at most 20 us | 9.0 | 9.1 | 3.6 | met |
| pd_current | pd.ipd_ua | at most 1 uA | | | 0.596 | met |
| envelope_step | step.overshoot_pct | at most 20 % | 5.5 | 13.5 | 0.3 | met |
| amp_stability | loop_ac.hf_margin_db | at least 10 dB | 53.3 | 56.7 | 52.2 | met |
| no_latch | latch.dc_loop_gain | at most 0.5 | 6.9e-12 | 1.1e-10 | 4.9e-11 | met |
| cosim_step | cosim.count_error | at most 1 count | 0.17 | | | met |
| logic_bench | logic.failures | 0 | 0 | | | met |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | met |
| flow_violations | flow.violations | 0 | 0 | | | met |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.750 | | | met |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.089 | | | met |
| drift (stretch) | drift.drift_pct | -4 to 4 % | -3.74 | | | met |

A blank cell is a corner where the row is not judged. wake loads code 13
while en is low, so its figures are for code 13 stored. trim fits the
model to block runs of the transistors at its corner, runs the search on
the model through d_cosim and runs the transistors at the chosen code (11,
4 and 20 at typical, slow and fast). At that code the amplitude reads 297.3, 299.7 and
300.9 mV and THD -48.4, -46.9 and -44.5 dBc, which the project's rows
calibrated_amplitude and calibrated_thd hold to the same limits.

Over 8 fixed-seed mismatch samples of osc at typical, the amplitude runs
from 294.5 to 303.1 mV, THD from -49.5 to -44.2 dBc, the tone DC from
0.619 to 0.626 V and power from 0.791 to 0.823 mW, and osc gives one edge
per tone period in every sample, so amplitude_mismatch, thd_mismatch and
the project's tone_dc_mismatch, thd_margin_mismatch and squaring_mismatch
are met. With 40 samples (`make mismatch-long`, outside CI, run on the
circuit before the comparator change of this release) THD read -52.5 to
-40.7 dBc, the tone DC 0.619 to 0.626 V and power 0.771 to 0.837 mW. The
run ends SIGNOFF OPEN on one listed miss of the planted faults (below).
What is not met at the corner crossings, in the start and under the longer
mismatch run stands in `signoff/pending`. The stretch row thd_fine is
printed as a note.

The project's own rows hold the local loops, the tone DC, the comparator
and the drawn leaves. Their figures are given below, from the same run and from the runs
of signoff/caetone_amp.toml, signoff/caetone_rect.toml and
signoff/caetone_div.toml, which also check DRC and LVS of each leaf.

| Row | Configuration | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| tone_dc | caetone | osc.tone_dc_v | 0.605 to 0.635 V | 0.622 | 0.625 | 0.630 |
| dc_loop_margin | caetone | dcloop_ac.pm_deg | at least 60 deg | 66.2 | 60.5 | 72.3 |
| dc_loop_crossover | caetone | dcloop_ac.ugf_mhz | 0.02 to 0.1 MHz | 0.029 | 0.035 | 0.022 |
| rect_loop_margin | caetone | rect_ac.pm_deg | at least 45 deg | 48.9 | 62.5 | 48.2 |
| preset_stability | caetone | preset_ac.pm_deg | at least 45 deg | 106.0 | 112.7 | 98.7 |
| buffer_stability | caetone | buffer_ac.pm_deg | at least 45 deg | 75.4 | 71.5 | 76.7 |
| clamp_stability | caetone | clamp_ac.pm_deg | at least 45 deg | 53.5 | 59.9 | 54.9 |
| squaring | caetone | osc.edge_slip | at most 1 edges | 0 | 0 | 0 |
| squaring_trip | caetone | cmp.trip_ua | at most 1 uA | 0.014 | 0.015 | 0.017 |
| cosim_step_corners | caetone | cosim.count_error | at most 1 counts | 0.17 | 0.31 | 0.12 |
| amp_regulation | caetone_amp | reg_ac.pm_deg | at least 45 deg | 74.9 | 80.2 | 74.0 |
| rect_gain | caetone_rect | rect.gain_err_pct | -2 to 2 % | 0.17 | -0.22 | 0.58 |
| rout_ratio | caetone_rect | rect.rout_units | 26.73 to 27.27 | 27.00 | 27.00 | 27.00 |
| dc_into_mid | caetone_div | div.dc_error_pct | at most 10 % | 7.4 | 8.2 | 6.6 |

osc also prints the amplifier's own H2 (-54.3, -53.7 and -48.5 dBc at
typical, slow and fast) and H3 (-62.1, -59.2 and -62.8 dBc), and the ripple
on vctl at the tone (1.49, 1.40 and 1.63 mV) and at twice the tone (0.80,
0.94 and 0.66 mV). squaring counts the comparator's rising edges against
the tone's periods over the settled window, and cmp drives the comparator
alone on the bias cell with a +-10 uA triangle and prints the input
current at each output edge. wake prints where the start lands, start_pct,
the first three half-swings after go against the settled amplitude (90.1,
86.6 and 114.8 %). reg_ac prints the amplifier's input impedance at 2 MHz (26, 59
and 32 Ohm). The three leaves' configurations end SIGNOFF PASS with no DRC
error and an LVS match. Their planted faults, a long regulation device in
caetone_amp and resistor units drawn short in caetone_rect, are caught. In
signoff/caetone.toml the long regulation device is a listed miss, because
loop_ac keeps 86 and 59 dB of margin with it at slow and fast and reads no
margin at typical, where its sweep has no zero-phase crossing besides the
tone's. With mirror 1 drawn long, osc reads
1.468 MHz at typical and function_typical catches the slip.

The waveform and spectrum below come from osc at typical in the sign-off
run of the previous release, before the comparator change, drawn by
`doc/plots.py` (`make plots`), which also draws the datasheet's other
curves. `make tone` reruns osc at typical alone and redraws it.

![Tone at typical](doc/tone.png)

## 3 Drawn core

`layout/caetone_layout.py` draws the three leaves into `build/gds` with
gdstk and the kit's device generators in Magic. Every matched group is a
row of unit devices, common-centroid with a dummy at each end and a guard
ring, and the divider with its replica is one interdigitated quad. Ports are
labelled on metal 4 in the top cell. The areas are given below.

| Leaf | Size | Area | Devices |
|---|---|---|---|
| caetone_amp | 102.0 x 368.5 um | 37 600 um2 | 205 |
| caetone_rect | 49.5 x 372.3 um | 18 422 um2 | 62 |
| caetone_div | 35.8 x 41.5 um | 1 485 um2 | 16 |

`python3 layout/caetone_layout.py --png doc` plots each leaf from its GDS.

![caetone_amp](doc/layout_caetone_amp.png)
![caetone_rect](doc/layout_caetone_rect.png)
![caetone_div](doc/layout_caetone_div.png)

## 4 Using the project

The project needs `signoff`, the sign-off command of this machine. It judges
every row, and only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed only on rows that stand in
`signoff/pending`. The project also needs ngspice 45 with d_cosim and OSDI,
Verilator, Icarus Verilog, OpenVAF, Magic, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy,
scipy, pytest, matplotlib and gdstk.

The make targets are listed below.

| Target | Action |
|---|---|
| `make cosim` | builds the Verilator model of the control logic for d_cosim |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model` |
| `make layout` | draws caetone_amp, caetone_rect and caetone_div into `build/gds` |
| `make tone` | runs the whole circuit at typical, prints its figures and writes `doc/tone.png` |
| `make flow` | runs the stock OpenROAD flow on the control logic into `build/flow` and prints its violations and slack |
| `make plots` | draws the datasheet figures in `doc/` from the sign-off and simulation run folders |
| `make test` | runs pytest and `signoff run` on each configuration in `signoff/` side by side, and prints their logs |
| `make wake-edge` | recorded runs of wake with the bias edge moved, outside CI |
| `make crossings` | recorded runs of each block's shortest bench, and of the whole circuit's start, step, wake and first search step, at four corner crossings, outside CI |
| `make cmp-grid` | recorded runs of the comparator alone at 27 points of process, supply and temperature, outside CI |
| `make code-sweep` | recorded runs of the whole circuit at codes 0, 8, 16, 24 and 31 at typical, outside CI |
| `make trim-crossings` | recorded runs of trim at the slowest and fastest tone, outside CI |
| `make mismatch-long` | recorded runs of osc with 40 mismatch samples at typical and 8 at the crossing with res low, and the tone DC of each sample split by mirror, outside CI |

`python3 sizing/gmid.py sizes` prints the width of each leaf's main device
from the gm/ID tables in `sizing/tables`, which `python3 sizing/gmid.py tables`
regenerates from ngspice sweeps of the kit's devices.

`.ci/run` installs what the project uses, runs `make test` with an empty
HOME, prints `signoff/pending` and its own run time.

## 5 Ports

The analog core `caetone_core` (cells/caetone_core.spice) has the ports
below.

| Port | Direction | Function |
|---|---|---|
| ibias | in | 10 uA reference current, sunk by the core, cut in power-down |
| vref | in | 0.9 V amplitude reference, present for at least 0.25 ms before the first enable after power-up, because the tone's DC target settles from it with a 50 us time constant (an earlier enable can leave the tone unstarted) |
| pd_n | in | enable of every analog block, from the logic |
| go | in | releases the tone's hold and vctl's preset, and its rising edge kicks the tone |
| c0 to c4 | in | capacitor code, c4 is the most significant bit |
| tone | out | the tone, 300 mV peak around 0.62 V |
| osc | out | squared tone for the counter, low in power-down |
| vdda, vssa | supply | 1.62 to 1.98 V |

The pins of the control logic are given in the datasheet, section 3.

## 6 Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog leaf, and the core |
| layout/ | the layout script of the drawn leaves |
| rtl/ | control logic with its search, its d_cosim wrapper and the rules that build the Verilator model |
| model/ | the Verilog-A model of envelope and frequency against code |
| flow/ | the OpenROAD flow script of the control logic, its ORFS settings, SDC and Tcl steps |
| benches/ | ngspice decks of the sign-off benches, the bias feed, the logic wrapper and the recorded runs |
| caetone_meas/ | measurement of frequency, amplitude, THD, start, wake, overshoot, loop margin, the search count and the comparator's edges and trip current, and the flow's report reader |
| sizing/ | gm/ID tables from ngspice sweeps of the kit's devices, and the script that makes them |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, the datasheet figures, their generator `plots.py` and the layout plots |
| tests/ | pytest suites, planted faults and the project's own test inputs |
