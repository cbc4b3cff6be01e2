.. ---------------------------------------------------------------------------
.. logic.rst  design notes of the sequencer and its logic benches
.. ---------------------------------------------------------------------------

Sequencer and logic bench notes
===============================

The sequencer holds t_int at start as an exponent e (t_int[10:8]) and a
mantissa m (t_int[7:0]). A 16-bit prescaler wraps every 4^(e+1) clocks, and
the phase counter counts m wraps, so the integration lasts m * 4^(e+1)
clocks. A mantissa of 0 skips the integration. Code 1 gives the four clocks
of the former 8-bit encoding, so every bench keeps its timing.

With cds high at start (held in reading_reset) the sequencer goes from the
reset straight into a freeze, closes the shutter and converts the slots on
the frozen reset levels with reset_read high. It then spends REOPEN_CLOCKS
(2) in REOPEN with the shutter open and the sinks on, continues with
INTEGRATE if t_int is not yet over, and runs the signal read as in the
normal mode. The prescaler counts in the reset read's CLOSE, GAP and
CONVERT phases, in REOPEN and in INTEGRATE, so t_int runs from the reset
read's shutter fall to the signal read's freeze and is never shorter than
14 + 10 n_slots clocks. reading_reset is cleared with the last reset-read slot, and cds is
read only at start.

1. Integration codes
--------------------

The codes that the benches use are listed in the following table, at
40 MHz.

.. list-table::
   :header-rows: 1

   * - t_int
     - e, m
     - Clocks
     - Integration
     - Used by
   * - 0x000
     - 0, 0
     - 0
     - none
     - logic (CDS, raised to the shortest)
   * - 0x001
     - 0, 1
     - 4
     - 100 ns
     - kernel, logic
   * - 0x003
     - 0, 3
     - 12
     - 300 ns
     - logic (CDS, raised to 14 clocks)
   * - 0x004
     - 0, 4
     - 16
     - 400 ns
     - settle, offset, power (lines from sources), logic (CDS)
   * - 0x014, 0x015
     - 0, 20 and 0, 21
     - 80, 84
     - 2.0, 2.1 us
     - logic (CDS with eight slots, below and at the shortest)
   * - 0x302
     - 3, 2
     - 512
     - 12.8 us
     - logic
   * - 0x64a
     - 6, 74
     - 1 212 416
     - 30.3 ms
     - freeze (lines from sources), logic without the model
   * - 0x701
     - 7, 1
     - 65 536
     - 1.64 ms
     - logic without the model (CDS)
   * - 0x7ff
     - 7, 255
     - 16 711 680
     - 418 ms
     - logic without the model

Code 0x64a is the shortest code of at least 30 ms. The freeze bench ran
1 200 000 clocks before the encoding changed and now runs this code. Its
fast_hot run gave the same figures to the printed digits (replica shift
-0.245 mV, lowpass error -3.573 %).

2. Logic bench
--------------

The logic bench (tb/logic_tb.sv) drives channel_model, which contains the
sequencer RTL, and logs the edges of every line in clocks. Each frame is
checked against the following rules.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - reset
     - pix_rst_n rises 10 clocks after busy
   * - integration
     - col_en rises m * 4^(e+1) clocks after pix_rst_n
   * - freeze
     - the shutter falls FREEZE_CLOCKS (8) clocks after col_en rises, and
       col_en and sink_en fall one clock after the shutter
   * - slots
     - n_slots + 1 slots of 10 clocks, the first starting two clocks after
       the shutter falls, col_en high for clocks 0 to 8, sample rising
       8 clocks (200 ns) after col_en, slot equal to the slot index
   * - frame length
     - 20 + m * 4^(e+1) + 10 (n_slots + 1) clocks of busy
   * - idle
     - pixels at reset, shutter open, sinks on, col_en, sample and busy
       low on every idle clock and 1 ns after rst_n falls
   * - held output
     - within 20 mV of the exact kernel of the frozen signals
   * - settled strobe
     - summer output at the rise of sample within 1 mV of its output when
       col_en falls
   * - sinks
     - shutter never high while sink_en is low, on any clock of a frame,
       and sink_en rises on the same clocks as the shutter
   * - reset_read
     - low at every sample rise of a normal frame and never rising in it

A CDS frame is checked against the following rules as well, with each
read checked like the read of a normal frame (freeze, shutter, sinks and
slots). S is the shortest CDS t_int, 14 + 10 n_slots clocks.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - order
     - two shutter falls, the reset read's freeze rising with pix_rst_n,
       n_slots + 1 slots after each shutter fall
   * - reset_read
     - high at every sample rise of the first read and low at every one of
       the second, rising once with col_en of the first reset-read slot and
       falling once as the shutter reopens
   * - reopen
     - the shutter rises as the last reset-read slot ends
   * - shortest t_int
     - signal read's col_en rising max(T, S) clocks after the reset read's
       shutter fall and REOPEN_CLOCKS + max(T, S) - S after the reopen,
       exactly REOPEN_CLOCKS for a code at or below S
   * - exposure
     - signal shutter fall max(T, S) + 8 clocks after the reset read's
   * - frame length
     - 28 + max(T, S) + 10 (n_slots + 1) clocks of busy
   * - CDS result
     - signal read's held output less the reset read's in the same slot,
       within 20 mV of the exact kernel of the storage nodes' fall from
       the first shutter fall to the second

The frames are run with start held high (four back-to-back frames of eight
slots), with start pulsed (one slot), with reset asserted in slot 3 and in
the integration, and at codes 0x001 and 0x302. Each code has its own dark
frame first, and the signal x_i of a window is the dark frame's frozen
storage node less the window's.

The CDS frames are lit and run at codes 0x000, 0x003 and 0x004 with one
slot, and at 0x001, 0x014, 0x015 and 0x302 with eight. Three frames then
run back to back with start held high (CDS, normal, CDS, two slots each),
and reset is asserted in reset-read slot 3 and in the reopen. cds is
turned over three clocks into every pulsed frame and twelve clocks into
every frame of the back-to-back run, which sets the next frame's mode. The
photocurrents take a storage node through full swing from the reset release
to the last shutter fall, so a CDS result is 8 clocks of exposure short of
full scale.

The model steps every 0.25 ns and simulates about 25 us a second, so a
30 ms integration would take 20 minutes and code 0x7ff over four hours. The
bench is therefore built twice from one source. The model
build runs the frames above, and the RTL_ONLY build runs the same frames on
the sequencer alone, followed by codes 0x64a (eight slots) and 0x7ff (one
slot) in the normal mode and 0x64a (eight slots) and 0x701 (one slot) in
the CDS mode, with every line check but those on analog values.

3. Held output tolerance
------------------------

A sample one clock early holds the summer 175 ns after col_en instead of
200 ns. The summer of the model is then within 2.2 mV of its final value,
against 0.47 mV at 200 ns. The model's own static error against the exact
kernel is larger than either, up to 8.9 mV on a Roberts window at typical,
and includes the converter's hold step of -3.5 mV. No
tolerance on the held output alone can tell a slipped strobe from that
static error, so the held output is held to 20 mV, which catches a value
from the wrong slot or kernel, and the settled-strobe check with 1 mV
catches the slipped strobe. The settled-strobe tolerance leaves a margin of
2.1 over the correct sequencer and is exceeded by a factor of up to 2.2
with the strobe one clock early.

4. Reset test
-------------

tb/logic_reset_tb.sv runs the sequencer RTL in Icarus (iverilog -g2012). It
asserts rst_n with the clock stopped, holds it for four clocks, releases it
with t_int, n_slots and cds still unknown, runs a normal frame and a CDS
frame of two slots, and asserts reset again in a third frame. At 181 points
it records every output bit that is neither 0 nor 1 and prints their number
as unknown_outputs, and it counts the points with reset_read high (20, the
two reset-read slots). A copy of the sequencer with any one output register
left out of the reset gives 1 unknown output (3 for slot), which
tests/test_logic_reset.py checks for each register, reset_read included.

5. Planted fault
----------------

tests/faults/sample_early.patch raises sample in clock 7 of every slot with
col_en unchanged. It is caught by the slot timing checks of both builds and
by the settled-strobe check of the model build.

tests/faults/cds_reopen_without_sinks.patch leaves sink_en low in REOPEN,
so the shutter reopens after the reset read with the sinks off, and they
come on only with the next phase. It guards the sinks check: every CDS
frame of both builds reports the shutter open with the sinks off for two
clocks and the sinks rising apart from the shutter. The model has no sink,
so no analog check sees it.

6. Frame edges against the RTL
------------------------------

tools/line_trace.py runs tb/line_trace_tb.sv on the RTL in Icarus for one
frame, reads every line clock by clock and gives the edges in the form of
timing.frame_edges. The trace bench turns over t_int, n_slots and cds three
clocks into the frame. tests/test_stimulus_timing.py compares every line
edge with timing.frame_edges, to the nanosecond, for CDS frames at codes
0x000, 0x003 and 0x004 with one slot, 0x001 with two, and 0x014, 0x015 and
0x302 with eight, and for a normal frame at code 0x004 with two slots. It
also requires a difference from three copies of the RTL that are each off
by a clock or more: REOPEN one clock longer, REOPEN left out of the
prescaler's count, and the reset read entered through INTEGRATE. The
frame lengths of timing.frame_clocks are checked against hand counts, 53
clocks for a CDS frame at code 0 with one slot among them.

7. Co-simulation
----------------

The d_cosim wrapper takes cds as bit 17 of its stimulus vector and gives
reset_read as bit 9 of its line vector, and the kernel deck holds cds low.
A copy of the kernel deck written by tools/kernel_bench.py, with its .tran
stop cut to 3.2 us, was run by hand in ngspice at typical once with the
co-simulated sequencer of commit 159a0e0 and once with that of commit
2e58482, both with the header and cell netlist of an earlier `signoff sim`
kernel run. Over that window, which holds the dark frame, rst_n, shutter,
sink_en, col_en, sample, the nine storage nodes and the held output were
equal to the printed digits. Each run took 86 s of CPU time.

8. Failures met
---------------

The CDS RTL as first committed (commit 1e608ff) stopped `make all` in the
co-simulation build, because vlnggen's Verilator treats the wrapper's
missing cds and reset_read pins as errors (PINMISSING), and
tb/logic_reset_tb.sv did not elaborate in Icarus, because its .* found no
cds. The wrapper, benches/sequencer.inc, the kernel stimulus and the reset
test now carry both pins.

Verilator 5.046 stopped with an internal error (Unexpected Call) on a queue
index that held a cast, held_at_slot[int'(plan.last_slot) + 1 + index].
The bench passes the slot count as an argument and indexes with it.

9. Results
----------

The figures in the following table come from single runs on 2026-12-21.
The correct sequencer ran as `signoff sim signoff/conv.toml logic
logic_reset -j 2` on commit bcb417b, at typical, and again on commit
1c02ae0 with the same figures. The faulty ones ran as the same two binaries
built in clones of commit bcb417b with each patch applied, with the model
parameters that tools/characterise.py had written in the first run.
Building the two binaries of a faulty copy took 79 s of CPU time, so each
logic fault costs about 2.7 CPU minutes with the bench itself.

.. list-table::
   :header-rows: 1

   * - Run
     - Build
     - Checks
     - Failures
     - Other figures
   * - logic
     - RTL_ONLY
     - 1789
     - 0
     -
   * - logic
     - model
     - 1718
     - 0
     - held error 7.90 mV, CDS result error 5.81 mV, settled strobe 0.47 mV
   * - logic, sample one clock early
     - RTL_ONLY
     - 1789
     - 157
     -
   * - logic, sample one clock early
     - model
     - 1718
     - 158
     - held error 8.17 mV, CDS result error 8.19 mV, settled strobe 2.15 mV
   * - logic, reopen without sinks
     - RTL_ONLY
     - 1789
     - 24
     - two failures in each of the 12 CDS frames
   * - logic, reopen without sinks
     - model
     - 1718
     - 20
     - two failures in each of the 10 CDS frames, analog figures unchanged
   * - logic_reset
     - Icarus
     - 181 samples
     - 0 unknown outputs
     - 20 samples with reset_read high

The CDS result error of the correct sequencer stays below the 20 mV held
tolerance by a factor of 3.4. The converter's hold step cancels in the
difference, but its hold slope (0.38 % of the held output in the model's
parameters at typical) and the replica's shift with the picture's mean do
not.
