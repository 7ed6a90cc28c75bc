# Caetone

Caetone is a self-calibrating 2.000 MHz sine pilot-tone generator on SKY130
for the laser-driver die of an optical transceiver. A current-mode Wien-bridge
oscillator makes the tone. Its amplitude is held by a loop of a full-wave
current rectifier, a five-transistor OTA integrator and an NMOS current
divider that steers loop current away from the network, so the amplitude is
set by a 0.9 V reference and a ratio of res_high_po resistors. SystemVerilog
control logic sequences each enable and keeps the 5-bit capacitor code.

This release holds the whole circuit in first-cut transistors, run at the
typical, slow and fast corners. The drawn core, the Verilog-A model, the code
search with its flow and the datasheet come later, and every part not built
yet stands in `signoff/pending`.

## 1 Block diagram

```
  ibias 10 uA    vref 0.9 V                        clk 20 MHz   en  load  code_in
      |              |                                  |       |    |      |
  +---v----+         |                             +----v-------v----v------v---+
  |  bias  |--> bias nets, vb_div, vpre            |  caetone_ctrl (SV, d_cosim) |
  +--------+         |                             +--+-----+------+------^-----+
                     |                               pd_n  go,kick code   | osc
  +-------------+  vctl  +---------+                  |     |      |      |
  |    integ    |------->|   div   |<--- steer        |     |      | +----+----+
  | OTA, C_int, |        +---------+     mid          |     |      | |   cmp   |
  | R_z, preset |                          |          |     |      | +----^----+
  +------^------+                   +------+-------+  |     |      |      | i_cmp
         | vrect                    |     amp      |--------------------+
  +------+------+     i_rect        | in       out |  |     |      |
  |    rect     |<------------------|              |  v     v      v
  +-------------+                   +--^--------+--+-------------------------+
                                       |        |   wien: R1 C1 | R2 C2 banks |
                                       +--------+---------------+------------+
                                                                | tone
                                                                v 1 pF || 50 kOhm
```

## 2 Results

The table gives the figures of the sign-off run `signoff run
signoff/caetone.toml` of this release, on schematics with estimated wire
loads and no layout. Each limit is the specification's. Typical is tt, 1.8 V and 27 C,
slow is ss, 1.62 V and -20 C, fast is ff, 1.98 V and 85 C.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| function_typical | osc.freq_mhz | 1.93 to 2.07 MHz | 2.002 | | | met |
| amplitude, function_corners | osc.amp_mv | 282 to 318 mV | 303.5 | 348.1 | 288.3 | missed at slow |
| thd | osc.thd_dbc | at most -40 dBc | -38.1 | -34.9 | -36.5 | missed |
| thd_fine (stretch) | osc.thd_dbc | at most -50 dBc | -38.1 | -34.9 | -36.5 | missed |
| startup | osc.start_us | at most 30 us | 20.0 | 20.7 | 22.1 | met |
| power | osc.power_mw | at most 0.85 mW | 0.558 | | | met |
| wake | wake.wake_us | at most 20 us | 18.0 | 21.9 | 20.4 | missed at slow and fast |
| pd_current | pd.ipd_ua | at most 1 uA | | | 0.372 | met |
| envelope_step | step.overshoot_pct | at most 20 % | 16.5 | 5.7 | 4.8 | met |
| amp_stability | loop_ac.hf_margin_db | at least 10 dB | 56.0 | 58.5 | 57.4 | met |
| no_latch | latch.dc_loop_gain | at most 0.5 | 5.6e-11 | 1.1e-10 | 0 | met |
| drift (stretch) | drift.drift_pct | -4 to 4 % | -3.70 | | | met |

A blank cell is a corner where the row is not judged. Over 8 fixed-seed
mismatch samples of osc at typical, the amplitude runs from 266.7 to
318.9 mV (3 outside its limit) and THD from -44.0 to -34.6 dBc (7 outside),
so amplitude_mismatch and thd_mismatch are unmet. Every unmet row stands in
`signoff/pending` with its reason, together with the rows whose parts come
later (the model, the search, its flow and the one-step co-simulation).
The run ends SIGNOFF OPEN.

The waveform and spectrum below come from `make tone`, which runs osc at
typical and generates `doc/tone.png` with caetone_meas/plot.py.

![Tone at typical](doc/tone.png)

## 3 Using the project

The project needs `signoff`, the sign-off command of this machine. It judges
every row, and only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed only on rows that stand in
`signoff/pending`. The project also needs ngspice 45 with d_cosim,
Verilator, the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy, scipy,
pytest and matplotlib. gdstk comes in with the layout script.

The make targets are listed below.

| Target | Action |
|---|---|
| `make cosim` | builds the Verilator model of the control logic for d_cosim |
| `make tone` | runs the whole circuit at typical, prints its figures and writes `doc/tone.png` |
| `make test` | runs pytest, then `signoff run` on each configuration in `signoff/` |

`python3 sizing/gmid.py sizes` prints the width of each leaf's main device
from the gm/ID tables in `sizing/tables`, which `python3 sizing/gmid.py tables`
regenerates from ngspice sweeps of the kit's devices.

`.ci/run` installs what the project uses, runs `make test` with an empty
HOME, prints `signoff/pending` and its own run time.

## 4 Ports

The analog core `caetone_core` (cells/caetone_core.spice) has the ports
below.

| Port | Direction | Function |
|---|---|---|
| ibias | in | 10 uA reference current, sunk by the core, cut in power-down |
| vref | in | 0.9 V amplitude reference |
| pd_n | in | enable of every analog block, from the logic |
| go | in | releases vctl from its preset |
| kick | in | one clock pulse that starts the tone |
| c0 to c4 | in | capacitor code, c4 is the most significant bit |
| tone | out | the tone, 300 mV peak around about 0.7 V |
| osc | out | squared tone for the counter |
| vdda, vssa | supply | 1.62 to 1.98 V |

## 5 Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog leaf, and the core |
| rtl/ | control logic, its d_cosim wrapper and the rules that build the model |
| benches/ | ngspice decks of the sign-off benches, the bias feed and the logic wrapper |
| caetone_meas/ | measurement of frequency, amplitude, THD, start, wake, overshoot and loop margin |
| sizing/ | gm/ID tables from ngspice sweeps of the kit's devices, and the script that makes them |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table, design notes and plots |
| tests/ | pytest suites, planted faults and the project's own test inputs |
