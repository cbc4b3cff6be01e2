# luant-kernel

luant-kernel is hard IP for an IHP SG13G2 edge vision chip: an analog 3x3
convolution channel at the focal plane. Nine global-shutter pixels and a dark
replica pixel feed source-degenerated transconductors, 4-bit signed
current-mirror multipliers and a Miller summing amplifier, which hand one
result to the converter every 250 ns. A SystemVerilog sequencer on
sg13g2_stdcell drives the channel at 40 MHz through level shifters. The
analog blocks run from VDDA (3.0 to 3.6 V) on sg13_hv devices, and the logic
from VDDD (1.08 to 1.32 V).

The output is

    V(OUT) = V(VZERO) + (1/8) * sum_i w_i * x_i,    w_i in -15..+15,  V(VZERO) = 1.2 V

where x_i is the fall of input i's storage node below its own dark level.
Every transconductor compares its pixel with the replica, which is held at
reset and otherwise sequenced like the pixels, and every floating node is
frozen with the slot currents flowing, so that follower level, shutter
injection and droop cancel without correlated double sampling.

A correlated double sampling (CDS) mode, selected for each frame by the
sequencer's cds input, converts every window twice, first on the reset
levels frozen inside the exposure and then on the signals, and the
converter side subtracts the two results of each slot. The difference
cancels the static offsets of the path and the photodiodes' reset noise
(datasheet, section 3.1).

```
 PD0..PD8 ──► pixel ×9 ──mem_i──► transconductor ×9 ──ia,ib──► multiplier ×9 ──┐
 PDR ───────► replica ──memr──────────┘ (inn of all nine)      W_i[3:0], S_i    │ SUM
                 ▲                                                              ▼
 RST_N SHUTTER   │ VDDA-level lines                              VZERO ──► summer ──► OUT
 SINK_EN COL_EN ─┴─ level_shifter ×4 ◄── sequencer (VDDD)          (R_F 25 kOhm, rppd + rsil)
 IBIAS ──► bias ──► vbn vbp vbt vcasn vcasp vpark
```

## Results

The following table gives each row of the specification with its worst
figure over the corners that the row names, and its source: the channel
with the four drawn blocks (multiplier, summer, transconductor and bias
block) extracted and the other blocks as schematics, a schematic bench, the
real-number model, the sequencer RTL, or the routed sequencer. Every figure
comes from the local run of `.ci/run` on a clean clone of commit b1a8911
(2026-12-22), which exited 0 with signoff/multiplier.toml and
signoff/transconductor.toml in SIGNOFF PASS and signoff/conv.toml and
signoff/summer.toml in SIGNOFF OPEN, the open items being those of
signoff/pending: the overshoot row and the halved Miller capacitor, which
the loop gain read at a real break no longer catches.

| Row | Limit | Figure | Where |
|---|---|---|---|
| kernel_error_typ | at most 3 % | 0.44 % (Roberts), 0.38 % (Sobel), 0.50 % (Laplace), 0.33 % (lowpass) | typ, extracted |
| kernel_error | at most 4 % | 1.72 % (lowpass, fast_hot); 0.97 % at slow_cold | every corner, extracted |
| settling | at most 200 ns | 168.8 ns | fast_hot (typ 128.1, slow_cold 131.8), extracted |
| storage_swing | at least 0.5 V | 1.33 V | slow_cold, schematic |
| storage_linearity | at most 2 % | 0.10 % | slow_cold, schematic |
| offset_sigma | at most 12 mV | 9.48 mV (30 samples, Laplace) | typ, extracted |
| noise | at most 2 mV | 0.96 mV (estimate, .noise plus kTC) | slow_cold at 125 C, extracted |
| power | at most 4 mW | 2.14 mW; 1.14 mW while integrating | typ, extracted |
| model_agreement | at most 0.5 % | 0.18 % at fast_hot (typ 0.12 %, slow_cold 0.07 %) | every corner, model against extracted |
| summer_phase_margin | at least 60 deg | 74.3 deg, loop broken at the inverting gate | fast_hot (typ 88.8, slow_cold 101.7), extracted |
| summer_linearity | at most 2 % | 0.0023 % | fast_hot at 3.0 V, extracted |
| level_shift_delay | at most 12.5 ns | 2.05 ns | slow_cold, schematic |
| level_shift_delay_3v6 | at most 12.5 ns | 1.97 ns | slow_cold at 3.6 V, schematic |
| logic_failures, logic_checks | 0 failures, at least 1 check | 0 of 1718 (model) and 0 of 1789 (RTL alone), both modes | RTL and model under Verilator |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| logic_setup_slack, logic_hold_slack | at least 0 | 18.076 ns (slow), 0.101 ns (fast), 5 % derate | routed |
| logic_violations | 0 | 0 routing, antenna, slew, capacitance or fanout violations | routed |
| storage_droop (stretch) | at most 20 mV | 0.32 mV | fast_hot, schematic |
| model_error_noisy (stretch) | at most 1.5 % | 1.58 % (lowpass, fast_hot), missed; 0.57 % at typ, 1.32 % at slow_cold | model, seed 1 |
| freeze_replica_shift (project row) | within 3 mV | -0.27 mV | fast_hot, extracted |
| freeze_lowpass_error (project row) | within 4 % | +1.91 % (slow_cold), -1.31 % (fast_hot) | extracted |
| model_multiplier_gain (project row) | within 1 % | -0.25 % | typ, model with the extracted multiplier |
| input_path_gain (project row) | within 1.5 % | -1.42 % (fast_hot), +1.39 % (slow_cold), +0.49 % (typ) | one input path, extracted multiplier and transconductor |
| kernel_error_margin (project row) | at most 2 % | 1.72 % (lowpass, fast_hot) | every corner, extracted |
| offset_cds_sigma (project row) | at most 2 mV | 0.021 mV (30 samples, Laplace, CDS mode; about 1.26 mV with the noise of two reads, an estimate from a noise deck run by hand, datasheet section 3.1) | typ, extracted |
| freeze_cds_error (project row) | within 4 % | +1.14 % (slow_cold), -2.68 % (fast_hot), lit CDS frame | extracted |
| freeze_cds_return (project row) | within 0.2 % | +0.040 % (slow_cold), +0.051 % (fast_hot) | extracted |
| settle_overshoot (project row) | at most 10 % | 59.4 % (typ), 57.6 % (slow_cold), 58.6 % (fast_hot), **missed**, pending | extracted |

R_F carries an rsil section (8.3 % of R_F) whose temperature coefficient
follows the 2/gm share of the transconductors' R_eff, so one input path's
gain, which drifted from +2.85 % at slow_cold to -3.18 % at fast_hot, now
stays within 1.4 % at the three corners, and the kernel error at fast_hot
falls from 3.12 % to 1.60 %. At the crossings of the ranges the path
reaches +1.95 % and -1.79 % (doc/crossings.rst), because the rppd and rsil
corners still spread it. The kernel error is 1.43 % at ff, 125 C, 3.0 V and
1.04 % at ss, -40 C, 3.6 V.

The four drawn blocks pass DRC, LVS and signoff's lef check on the LEF
abstracts that `make lef` writes. The multiplier, the summer and the
transconductor meet their own rows: the multiplier's weight error, the
summer's phase margin (74.3 deg at fast_hot) and the transconductor's
effective degeneration (94.3 to 105.5 kOhm against 88.1 to 111.0). The bias
block's own row, its start-up, fails at every corner, so signoff/bias.toml
ends in SIGNOFF OPEN: 1.5 us into a run that starts with a supply ramp, the
parking line is 418 mV off its level at slow_cold against 3 mV (`signoff
sim signoff/bias.toml bias` at commit efed0f2, datasheet section 5.4). No
row of the specification sets a start-up time, and the row stays in
signoff/pending. The transconductor is 82.2 x 105.4 um and the bias block
187.8 x 98.1 um. The sequencer takes 19737 um2 of core (478 cells) after
the stock OpenROAD flow. Five of the six planted faults are caught; the
halved Miller capacitor reads 62.4 deg at fast_hot and stays a listed miss,
and a nulling resistor drawn a tenth as long (46.9 deg) is caught. The run
took 38.2 minutes of wall time and 179.8 CPU minutes on 8 cores, against
33.4 and 180.0 for commit beccc27 before the CDS mode. The KLU solver in
the offset, settle, freeze and power decks took back the CPU time that the
CDS frames add, and the kernel command, 22.5 to 23.0 minutes a corner, does
not run them. The freeze bench's lit CDS frame lengthened the run's tail.
Two later runs took 36.1 minutes and 198.4 CPU minutes with seven cores for
the channel, and 41.6 and 196.7 with six, so the runs vary by more than the
setting changes, and .ci/run keeps six (bench notes, sections 16 and 18).

The four kernel errors at each corner and at two crossings, on the
transistors and on the model, the power in each phase of the frame and the
model's records are in the datasheet, doc/datasheet.rst, which also gives
the pins, the sequence and timing, the blocks and the layouts. Items that
are not met stand in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up and the work. The first builds the sequencer
for co-simulation, the model and the logic benches, the bench stimulus and
the drawn blocks with their merged extractions, then runs the kernel bench
at typical: the kernel deck, the block characterisation and the model, and
prints the error of each test kernel on both and their agreement. The
second builds and passes the tests (measurement code, stimulus timing, the
reset test's own cases and the directed sequencer bench).

    make kernel
    make test

`make layout` draws the multiplier, the summer, the transconductor and the
bias block, `make lef` writes their LEF abstracts with Magic into build/lef
(both are part of `make all`), `make layout-png` redraws their pictures in
doc/, `make flow` takes the sequencer through the stock
OpenROAD flow, `make records` runs the model's records (test images, the
transfer of one input and the noise histogram at each corner, about half an
hour on two cores), and `make crossings` runs the block benches at the
crossings of the operating ranges (doc/crossings.rst).

The project needs these tools on the PATH: ngspice 45 with XSPICE and
vlnggen, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with NumPy, pytest and
the klayout module (matplotlib for `make records`, which installs it), and
`signoff`, the project's sign-off command, which judges every row against
the specification. `make signoff` runs it in full. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. The kit is taken from `$PDK_ROOT`
(ihp-sg13g2). CI runs `.ci/run`, which installs what it uses, runs
`make test`, runs `signoff run` on the channel's configuration with six
cores and on the four drawn blocks' configurations beside it, in two lanes
of one core, prints `signoff/pending`, and ends with the wall and CPU time of the
run.

## Layout of the repository

The following table lists the folders.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and channel.spice, the top level |
| layout/ | Magic Tcl scripts of the drawn multiplier, summer, transconductor and bias block, the LEF script and each block's pin descriptions |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, its characterisation decks and the records' make targets |
| flow/ | the stock OpenROAD flow script of the sequencer, its settings and constraints |
| benches/ | ngspice testbenches and the converter model |
| tools/ | stimulus generators and measurement code |
| tb/ | the directed sequencer bench, the logic bench and the reset test |
| tests/ | pytest tests, test cases (tests/cases) and planted faults |
| signoff/ | sign-off configurations (channel and the four drawn blocks), locked limits, the pending list, and the crossings configuration that `make crossings` runs outside CI (block benches, and the kernel and settle benches at ff_hot_3v0 and ss_cold_3v6) |
| doc/ | datasheet, design review and design notes |
