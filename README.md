# CMI column readout channel

The column readout channel of a snapshot mid-wave infrared imager on IHP
SG13G2. It reads a photovoltaic detector by current mirroring integration
(CMI): an NMOS pair and a high-swing cascode PMOS mirror close a current
feedback loop that holds the detector within a few millivolts of zero bias and
copies its current onto a 1.5 pF cap_cmim integration capacitor. A PMOS
source follower drives the 2 pF column line. Between frames the channel is
powered down, and a replica of the loop presets the mirror gates on wake.
Every block is a hand-written SPICE subcircuit of the kit's 3.3 V devices,
except the input devices of the level shifters. The core (unit cell,
switches and Cint) is drawn by a gdstk script, with the pair and the mirror
in common centroid, and every channel bench simulates its extracted
netlist. A SystemVerilog sequencer runs the frame from a 10 MHz clock, and
its RTL drives the channel through ngspice's d_cosim in the frame and
linearity benches. A Python model, whose parameters come from block runs at
each corner, is checked against the whole-channel frame and carries the
long records. doc/datasheet.rst is the datasheet.

```
                     vdd (3.0 to 3.6 V)
  clk rst_n start ── sequencer (RTL) ── pd pre rst sel, sample, busy
  pd pre rst sel ─── level_shift x4 ─── pd_h/pd_hb, pre_h/pre_hb, rst_h, sel_h
  (1.2 V logic)
                     bias_ref ─── ibias_p, vcasp, gn_rep, gp_rep
                     (weak-inversion beta multiplier, start-up, loop replica)

  det ──┬── cmi_core: MN1 ─ MP1/MP3 ═ MP2/MP4 ─ MN2,  MP5/MP6 ─ sel ─┬─ cap ── col_buffer ── out (2 pF)
        │                                              Cint 1.5 pF ═ rst
        │                                                   cap_b ── vss
     pd_clamp (det, gn, gp to the rails in sleep; det held and gn, gp at the replica in pre)
```

| Block | File | Ports |
|---|---|---|
| cmi_core | cells/cmi_core.spice | vdd vss det cap cap_b gn gp vcasp sel_h rst_h pd_hb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 q |
| pd_clamp | cells/pd_clamp.spice | vdd vss det gn gp gn_rep gp_rep pd_h pd_hb pre_h pre_hb |
| bias_ref | cells/bias_ref.spice | vdd vss pd_h pd_hb ibias_p vcasp gn_rep gp_rep |
| col_buffer | cells/col_buffer.spice | vdd vss cap out ibias_p pd_h |
| level_shift | cells/level_shift.spice | vdd vdd_logic vss in out outb |
| trim_ctrl | cells/trim_ctrl.spice | vdd vdd_logic vss code0 code1 code2 code3 code4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 |
| channel (top) | cells/channel.spice | vdd vdd_logic vss det out pd pre rst sel cap_b code0 code1 code2 code3 code4 |
| sequencer | rtl/sequencer.sv, rtl/clock_gate.sv | clk rst_n start pd pre rst sel sample busy |
| trim_register | rtl/trim_register.sv | trim_clk rst_n trim_data trim_load hold trim_out trim_code[4:0] |
| column_logic (logic top) | rtl/column_logic.sv | the sequencer's ports, trim_clk trim_data trim_load trim_out trim_code[4:0] |

A frame runs sleep, wake (250 cycles, replica preset, det held), reset
(310 cycles), integrate (80 cycles) and sample (20 cycles, strobe in the
last) of the 10 MHz clock, 66.2 us from start to the sample strobe. The frame and linearity benches take their
controls from the sequencer's RTL, the other channel benches from a fixed
bench sequence of the same phase lengths (benches/lib/frame_ctrl.sp).

## Results

The datasheet's section 6 still lists an earlier run. Every figure below
comes from the fresh-clone CI run of commit 3d9458b on 2026-12-23 (`bash
.ci/run` with an empty HOME and shared/ beside the clone, which runs `make
test`: `signoff run signoff/core.toml`, then `signoff run
signoff/channel.toml`). It took 45 min on 8 cores. The core's verdict was
SIGNOFF PASS, and the channel's SIGNOFF OPEN, with 26 of 29 rows met, the
other 3 on the pending list, and all six planted faults caught. Every
channel bench simulates the extracted core (capacitance only) with the
other blocks as schematics, so the source is given as "extracted core".
The frame and linearity benches take their controls from the sequencer's
RTL, and every channel bench holds the trim at its reset code 16. Corners
are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs passives) and
fast (ff, 3.6 V, 85 C, bcs passives). Rows with samples ran 15 fixed-seed
mismatch samples at each corner, and the worst sample is given.

| Row | Limit | Worst figure | Where | Status, source |
|---|---|---|---|---|
| charge_capacity | at least 1.0e7 e- | 1.054e7 e- | fast | met, extracted core |
| integral_nonlinearity | at most 0.5 % FS | 0.062 % FS | fast | met, extracted core |
| detector_bias_high | -5 to 5 mV | +1.57 mV | fast, sample 4 | met, extracted core, settled in reset |
| detector_bias_low | -5 to 5 mV | -2.40 mV | slow, sample 5 | met, extracted core, settled in reset |
| injection_efficiency | at least 97 % | 99.20 % | slow, sample 5 | met, extracted core, frame from sleep |
| no_latch | at most 0 | 0 in every sample | all corners | met, extracted core |
| loop_gain | at most 0.99 | 0.894 | slow, sample 4 | met, extracted core |
| core_loop_gain | at most 0.99 | met, see the core run | all corners | SIGNOFF PASS core, extracted core alone |
| reference_startup | at most 20 us | 1.98 us | slow | met, extracted core |
| loop_startup | -5 to 5 mV | +1.80 mV | fast | met, extracted core, frame from sleep |
| wake_time | at most 50 us | 28.1 us | fast | met, extracted core |
| powerdown_current | at most 100 nA | 5.78 nA | fast (the only corner of the row) | met, extracted core, analog blocks and trim shifters only, without the column logic (the sequencer, which an array shares, and the trim register, pending as trim_register_powerdown) |
| active_power | at most 100 uW | 38.8 uW | typical (the only corner of the row) | met, extracted core |
| function_typical | 4.8 to 5.87 MOhm | 5.116 MOhm | typical | met, extracted core |
| function_corners | 4.27 to 6.4 MOhm | 4.688 MOhm (5.654 at fast) | slow | met, extracted core |
| model_agreement | at most 2 % | 0.34 % | slow | met, model against extracted core |
| read_noise (stretch) | at most 1,000 e- rms | 1,256 e- rms (1,103 at fast) | slow at 85 C | missed, estimate |
| sequencer_failures | at most 0 | 0 | no corner | met, RTL in Icarus |
| sequencer_checks | at least 50 | 952 | no corner | met, RTL in Icarus |
| sequencer_reset | at most 0 | 0 | no corner | met, RTL in Icarus |
| flow_setup_slack | at least 0 ns | 8.37 ns | slow | met, routed column logic |
| flow_hold_slack | at least 0 ns | 0.27 ns | fast | met, routed column logic |
| flow_violations | at most 0 | 0 | both corners | met, routed column logic |
| integral_nonlinearity_fast_low (own row) | at most 0.5 % FS | 0.057 % FS | fast at 3.0 V, logic 1.08 V | met, extracted core |
| frame_bias_high (own row) | -5 to 5 mV | +2.75 mV | fast, sample 4 | met, extracted core, frame from sleep |
| frame_bias_low (own row) | -5 to 5 mV | -2.39 mV | slow, sample 5 | met, extracted core, frame from sleep |
| wake_det_high (own row) | -50 to 50 mV | no figure at fast (+37.0 mV in its log) | fast | missed, extracted core, on the pending list |
| wake_det_low (own row) | -50 to 50 mV | no figure at fast (-147.0 mV in its log) | fast | missed, extracted core |
| trimmed_bias (own row) | -0.5 to 0.5 mV | +0.554 mV (-0.491 at the other end) | fast, sample 13 | missed in 2 of 45 samples, extracted core |
| trim_monotonic (own row) | -1 to 1 LSB | -0.433 LSB | slow, sample 15 | met, extracted core |
| trim_step (own row) | 0.05 to 0.25 mV | 0.233 mV | fast, sample 8 | met, extracted core |

The bias rows of the specification are judged on the loop settled in
reset, and frame_bias_high and frame_bias_low judge the same limits over
the integration window of a frame from the sleep operating point, at 5, 10
and 200 nA. The trim's common source q is held at vdd in power-down, and a
1 pF capacitor keeps vcasp from falling past its point at wake, so the
trim's share reaches gn during the wake phase (design notes, section 9).
In a frame from sleep at 50 nA and typical, codes 0, 16 and 31 give
-3.40, -0.07 and +2.79 mV over the integration window (extracted core,
nominal, one frame per code).

The core passes DRC and LVS. wake_det_low is missed because at the release of the preset MN1's gate
sits at the replica's 5 nA point, so det falls by about n UT ln(I/5 nA)
before the loop follows. At fast the excursion bench withholds both of its
figures, because its dark frame ends reset with 2.22 nA in the loop against
its own 2 nA allowance for a running loop. trimmed_bias is missed in the
samples with the largest threshold mismatch of the pair (design notes,
section 9). The stretch row read_noise gates nothing. The trim fault is not
run in CI and is on the pending list. CI's aim of 30 minutes on 8 cores is
missed, mostly by the linearity frames, now four runs, and the frame_bias
bench's 45 runs of three frames.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
  pending list.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit, found through
  `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- KLayout, Magic and netgen, which signoff runs for DRC, LVS and extraction.
- Icarus Verilog 13 (iverilog, vvp) for the sequencer's testbench, and
  ngspice's Icarus bridge (ivlng.so) for d_cosim.
- Yosys with read_slang, OpenROAD and the OpenROAD flow scripts, found
  through `FLOW_HOME` (platform ihp-sg13g2), for the sequencer's flow.
- Python 3 with the packages of requirements.txt (gdstk and PyYAML among
  them), which `make` installs.

## Use

Two commands do all the set-up on a fresh machine. The first runs one whole
frame of the channel at the typical corner and prints its figures, and the
second runs the tests, the gm/ID sweep and the whole sign-off:

```
make frame
make test
```

Both were run on fresh clones on 2026-12-22 with an empty HOME: `make
frame` (commit eea9768) took 1 min 16 s and printed 5.0999 MOhm, and `make
test` ran as part of the CI run below.

Other targets: `make layout` draws the core into build/gds/cmi_core.gds,
`make layout-plot` redraws doc/layout_core.png from it, `make bench
BENCH=wake CORNER=slow` runs one bench at one corner, `make gmid` redraws
doc/gmid.png from a fresh gm/ID sweep, and
`make crossings` runs each block's bench and the frame at the crossings of
the specification's ranges (recorded in doc/crossings.rst). `make logic`
runs the sequencer's and the trim register's testbenches and the reset
test, and `make flow` takes the column logic (sequencer and trim register)
through the OpenROAD flow. `make register-netlist` rewrites
benches/lib/trim_register_cells.spice, the trim register in the kit's
standard cells, which benches/blocks/trim_register.sp simulates for its
power-down leakage. `make datasheet` runs the datasheet's
transistor-level cases at three corners (6 min with DATASHEET_JOBS=3) and
`make datasheet-plots` draws their curves. The sizing deck of the loop,
`signoff sim benches/sizing/sizing.toml settle_5na --corner fast`, runs the
half-to-full step at 5 nA in seconds, on the schematic with `--schematic`
and with the drawn core's wiring on gn and gp given by `--at cwgn=...` and
`--at cwgp=...`. `make model-records CORNER=slow` runs
the model bench at one corner and writes the model's long records
(linearity at 216 currents, noise per term, temperature, low shunt).

CI (`.ci/run`) installs what it uses, prints signoff/pending, runs
`make test` and ends with signoff's verdict. `.ci/run` on a fresh clone of
commit eea9768 with an empty HOME and a copy of shared/ beside it took
15 min 34 s on this 8-core machine, package installs included: the core's
configuration about 1.5 min, the channel's rows 9 min and its faults 5 min.
A second fresh-clone run, of commit 9feb18a, took 14 min 16 s and gave the
same figures in every row.
Before the loop-speed work it took 37 min. The power, linearity, frame,
wake and start-up benches were profiled in a sign-off run of the shortened
frame from their records (time points and largest step): each ran at its
20 ns largest step in the quiet phases, and the linearity bench spent most
of its 128,443 points (median step 1.6 ns) on the sequencer's clock edges.
Nothing was cut but the reset phase, which shortened every frame from 185
to 66 us; no abstol, current, corner or sample was changed. The longest runs are now the linearity bench (seven frames
under the sequencer, 501 s at the slowest corner) and the model bench
(222 s). The runs of that CI add up to 5,326 s, so a 2-core machine would
need roughly 50 min. This was estimated, not run.

## Documents

- doc/datasheet.rst, the datasheet: design, ports, operating conditions,
  frame timing, the results of every row, the datasheet cases, the model
  and the curves
- doc/datasheet_full_well.png, doc/datasheet_bias.png and
  doc/datasheet_wake.png, drawn by `scripts/plot_datasheet.py` from the
  datasheet cases (`make datasheet`, then `make datasheet-plots`)
- doc/records/, the model's long records at each corner, and
  doc/model_linearity.png and doc/model_noise.png from the typical corner,
  written by `scripts/model_records.py` (`make model-records CORNER=...`)
- doc/design_review.rst, the review of the plan and the run that covers
  each finding
- doc/design_notes.rst, each design failure met with its cause and fix
- doc/layout.rst, the drawn core: floorplan, unit fingers, centroid
  patterns and extracted figures
- doc/layout_core.png, the core's layout, drawn by `scripts/plot_layout.py`
  from the GDS that `scripts/layout_core.py` writes (`make layout-plot`)
- doc/crossings.rst, the crossing runs
- doc/gmid.png, gm/ID of the HV devices, drawn by `scripts/gmid.py plot`
  from the table that `scripts/gmid.py sweep` makes (`make gmid`)
- doc/frame.png, one frame at 100 nA under the sequencer's RTL at the
  typical corner on the extracted core, drawn by `scripts/plot_frame.py`
  from a run of `make plots` on 2026-12-22. det leaves the plot at the release of the preset, the missed
  wake_det_low row.
