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
   * - 0x001
     - 0, 1
     - 4
     - 100 ns
     - kernel, logic
   * - 0x004
     - 0, 4
     - 16
     - 400 ns
     - settle, offset, power (lines from sources)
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

The frames are run with start held high (four back-to-back frames of eight
slots), with start pulsed (one slot), with reset asserted in slot 3 and in
the integration, and at codes 0x001 and 0x302. Each code has its own dark
frame first, and the signal x_i of a window is the dark frame's frozen
storage node less the window's.

The model steps every 0.25 ns and simulates about 25 us a second, so a
30 ms integration would take 20 minutes and code 0x7ff over four hours. The
bench is therefore built twice from one source. The model
build runs the frames above, and the RTL_ONLY build runs the same frames on
the sequencer alone, followed by codes 0x64a (eight slots) and 0x7ff (one
slot), with every line check but the two on analog values.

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
with t_int and n_slots still unknown, runs a frame, and asserts reset again
in the second frame. At 100 points it records every output bit that is
neither 0 nor 1 and prints their number as unknown_outputs. A copy of the
sequencer with any one output register left out of the reset gives 1
unknown output (3 for slot), which tests/test_logic_reset.py checks for
each register.

5. Planted fault
----------------

tests/faults/sample_early.patch raises sample in clock 7 of every slot with
col_en unchanged. It is caught by the slot timing checks of both builds and
by the settled-strobe check of the model build.

6. Results
----------

The figures in the following table come from single runs on 2026-12-21.
The correct sequencer ran as the logic and logic_reset benches of
`signoff sim` at typical. The faulty one ran as the same two binaries built
in a copy of the project with the patch applied, with the model parameters
that tools/characterise.py had written at typical in the first run.

.. list-table::
   :header-rows: 1

   * - Run
     - Build
     - Checks
     - Failures
     - Other figures
   * - logic
     - RTL_ONLY
     - 595
     - 0
     -
   * - logic
     - model
     - 571
     - 0
     - held error 8.83 mV, settled strobe 0.47 mV
   * - logic, sample one clock early
     - RTL_ONLY
     - 595
     - 57
     -
   * - logic, sample one clock early
     - model
     - 571
     - 58
     - held error 9.10 mV, settled strobe 2.15 mV
   * - logic_reset
     - Icarus
     - 100 samples
     - 0 unknown outputs
     -
