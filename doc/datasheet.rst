.. ---------------------------------------------------------------------------
.. datasheet.rst  datasheet of the 3x3 convolution channel
.. ---------------------------------------------------------------------------

3x3 convolution channel, IHP SG13G2
===================================

1. Description
--------------

The channel applies a programmable 3x3 kernel of signed 4-bit weights to
nine global-shutter pixels and drives one single-ended result into the
converter every 250 ns. Its output is

.. code-block:: text

   V(OUT) = V(VZERO) + (1/8) * sum_i w_i * x_i,   w_i in -15..+15,   V(VZERO) = 1.2 V

where x_i is the fall of input i's storage node below that pixel's own dark
level, from 0 to 0.5 V. Input i is the pixel at row i/3 and column i%3 of the
window. Full scale (1.0 V) is the output for weights whose magnitudes sum to
16 at full swing, so signed kernels span 0.7 to 1.7 V and the 1-2-4 lowpass
spans 1.2 to 2.2 V.

Every transconductor compares its pixel's storage node with that of a replica
pixel, which is held at reset but otherwise sequenced like the others. The
follower level, the shutter's charge injection and droop, with their supply
and temperature drift, are then common mode. The shutter closes while column
enable is already high, so every floating node is frozen with the slot
currents flowing, and each later slot returns it to exactly that state.

All analog blocks use sg13_hv devices on VDDA. The sequencer is
sg13g2_stdcell logic on VDDD and reaches the analog blocks through four
cross-coupled level shifters.

2. Pins
-------

The channel's pins are listed in the following table. Coefficient pins are
static VDDA-level inputs that may change only while column enable is low.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply of the level shifters' inputs
   * - PD0..PD8, PDR
     - analog
     - VDDA
     - photodiode nodes of the pixels and the replica
   * - RST_N, SHUTTER, SINK_EN, COL_EN
     - input
     - VDDD
     - sequencer lines
   * - W0..W8[3:0], S0..S8
     - input
     - VDDA
     - weight magnitude and sign (1 = negative) of each input
   * - IBIAS
     - input
     - VDDA
     - 10 uA bias current sunk by the channel
   * - VZERO
     - input
     - VDDA
     - 1.2 V zero level
   * - OUT
     - output
     - VDDA
     - result, loaded by the converter

The sequencer's pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 40 MHz clock, asynchronous active-low reset
   * - start
     - input
     - begins a frame when sampled high in idle
   * - t_int[10:0]
     - input
     - integration time of m * 4^(e+1) clocks, with mantissa m = t_int[7:0]
       and exponent e = t_int[10:8] (100 ns to 418 ms, m = 0 skips it)
   * - n_slots[2:0]
     - input
     - number of convolution slots less one (0 gives one slot, 7 gives eight)
   * - cds
     - input
     - selects the CDS mode for the frame and is sampled at start like
       t_int. t_int then runs from the reset read's shutter fall to the
       signal read's freeze and is raised to at least 14 + 10 n_slots clocks
       (350 ns with one slot, 2.1 us with eight), so a shorter code starts
       the freeze two clocks after the last reset-read slot.
   * - pix_rst_n, shutter, sink_en, col_en
     - output
     - lines to the level shifters
   * - sample
     - output
     - converter strobe, rising 200 ns after col_en
   * - slot[2:0], busy
     - output
     - slot being converted, frame in progress
   * - reset_read
     - output
     - high through the slots of the reset read, from the rise of col_en in
       its first slot to the fall of sample in its last

3. Sequence and timing
----------------------

A frame starts when start is sampled high in idle. The pixels are reset
with the shutter open, integrate, and are frozen while column enable is
already high, so that the tails turn on and every storage node settles
before the shutter falls. The n_slots + 1 slots then follow, one kernel
each, and the coefficients may change in the last clock of a slot. With
start held high the frames run back to back with one idle clock between
them. Every line is registered and lags the phase by one clock. Between
frames the pixels are held at reset with the shutter open and the sinks
on, so that no storage node floats.

The phases are given in the following table, in clocks of 25 ns.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - pix_rst_n
     - shutter
     - sink_en
     - col_en
     - sample
   * - idle
     - at least 1
     - 0
     - 1
     - 1
     - 0
     - 0
   * - reset
     - 10
     - 0
     - 1
     - 1
     - 0
     - 0
   * - integration
     - m * 4^(e+1)
     - 1
     - 1
     - 1
     - 0
     - 0
   * - freeze
     - 8
     - 1
     - 1
     - 1
     - 1
     - 0
   * - close
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
   * - gap
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - slot, clocks 0 to 7
     - 8
     - 1
     - 0
     - 0
     - 1
     - 0
   * - slot, clock 8
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
   * - slot, clock 9
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1

A frame therefore lasts 20 + m * 4^(e+1) + 10 (n_slots + 1) clocks. The
converter strobe rises 200 ns after column enable in every slot, and column
enable falls one clock later. The freeze of 8 clocks (200 ns) is set by the
replica's storage node, which needs about 6 clocks at fast_hot to settle
from the charge that the tails push through the pairs' gates. The codes
that the benches use are 0x001 (100 ns, kernel and logic benches), 0x004
(400 ns) and 0x64a (1 212 416 clocks, 30.3 ms, the shortest code of at
least 30 ms, freeze bench).

3.1 Correlated double sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With cds high at start the frame converts every slot twice, first on the
reset levels and then on the signals, and the converter side subtracts the
reset read's held output from the signal read's in the same slot. The
pixels are not reset between the two reads. The reset read follows the
reset at once, with its own freeze, and the shutter reopens with the sinks
on as soon as its last slot ends, so that every storage node tracks its
follower again. The signal read then runs as in the normal frame. The
shutter is never open while the sinks are off.

The phases of a CDS frame are given in the following table, in clocks of
25 ns. T is the integration time m * 4^(e+1) of the t_int code, and S is
the shortest CDS t_int, 14 + 10 n_slots clocks. In every slot col_en and
sample follow the normal frame's slot, and the frame ends in idle as the
normal frame does.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - pix_rst_n
     - shutter
     - sink_en
     - col_en
     - reset_read
   * - reset
     - 10
     - 0
     - 1
     - 1
     - 0
     - 0
   * - reset-read freeze
     - 8
     - 1
     - 1
     - 1
     - 1
     - 0
   * - close
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
   * - gap
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - reset-read slots
     - 10 (n_slots + 1)
     - 1
     - 0
     - 0
     - slot
     - 1
   * - reopen
     - 2
     - 1
     - 1
     - 1
     - 0
     - 0
   * - integration
     - T - S if T > S, else 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - freeze
     - 8
     - 1
     - 1
     - 1
     - 1
     - 0
   * - close
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
   * - gap
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - signal slots
     - 10 (n_slots + 1)
     - 1
     - 0
     - 0
     - slot
     - 0

t_int counts from the reset read's shutter fall to the signal read's
freeze, so the exposure, from shutter fall to shutter fall, lasts
max(T, S) + 8 clocks. A CDS frame lasts 28 + max(T, S) + 10 (n_slots + 1)
clocks, 52 with one slot at the shortest t_int against 34 for the normal
frame at code 0x001.

The following figure shows one CDS frame with n_slots 1 at t_int code
0x000, which the sequencer raises to S = 24 clocks. It was generated by
tools/cds_diagram.py from an Icarus run of rtl/sequencer.sv (`python3
tools/cds_diagram.py doc/cds_frame.png`, RTL of commit 2e58482,
2026-12-21).

.. image:: cds_frame.png

The converter side keeps the n_slots + 1 results that it samples while
reset_read is high and subtracts each from the result of the same slot in
the signal read. The CDS result of slot k is::

    D_k = V_held,signal,k - V_held,reset,k = (1/8) * sum_i w_i * x_i

where x_i is the fall of storage node i from the reset read's shutter fall
to the signal read's. V(VZERO) drops out of D_k, which spans -0.5 to
+0.5 V for the signed test kernels and 0 to 1.0 V for the lowpass. The
photodiodes are not reset between the reads, so D_k holds the charge of the
exposure alone.

The parts of the error that cancel in D_k and those that remain are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Cancels
     - Remains
   * - the followers' levels and their mismatch, the pairs' offsets, the
       multipliers' common-mode residue and the summer's offset
     - the gain of each path (gm drift, nonlinearity, weight ratios)
   * - the photodiodes' reset kTC and the step of each pixel's reset
       release
     - the storage kTC of both reads, drawn afresh at each shutter fall, in
       the pixels and in the replica
   * - the static part of the shutter's and the tails' charge injection
     - the noise of two conversions and the part of the injection that
       follows the picture (the replica moves 0.59 mV at slow_cold and
       1.07 mV at fast_hot between its two frozen levels in the lit CDS
       frame below)

The offset and noise in the two modes are given in the following table.
The mismatch run has no noise, because ngspice devices are silent in
transient, so the random part of the CDS offset is an estimate from the
kTC and .noise terms of two reads: twice the circuit's .noise, twice the
storage kTC and twice the replica's whole kTC, whose photodiode is sampled
afresh at each read. It counts the two conversions as independent, which
overstates their low-frequency part.

.. list-table::
   :header-rows: 1

   * - Figure
     - Normal mode
     - CDS mode
     - Source
   * - offset sigma, Laplace, 30 mismatch samples at typ
     - 9.48 mV
     - 0.021 mV (mean -0.050 mV)
     - extracted, offset bench, CI of commit b1a8911
   * - noise estimate, lowpass, typ at 125 C
     - 0.94 mV
     - 1.28 mV
     - extracted, noise bench, CI of commit b1a8911
   * - noise estimate, Laplace, typ at 27 C
     - not run
     - 1.26 mV
     - extracted, the noise bench's deck with the Laplace weights typed in
       by hand, commit e50943c
   * - offset of a Laplace window, mismatch and noise
     - 9.48 mV plus noise
     - about 1.26 mV (estimate)
     - the two rows above

The goal of the CDS mode is a Laplace offset of 2 mV or less, which the
project row offset_cds_sigma holds on the mismatch part. A dark frame
cannot show that the storage nodes come back down after the reset read, so
the freeze bench also runs a lit CDS frame at the shortest t_int with
n_slots 7. Four pixels are full white, one is at half swing, three are
dark and one is exposed to 1.6 times full swing, and each read runs the
four test kernels twice. Its figures are given in the following table
(freeze bench in the CI of commit b1a8911, 2026-12-22, extracted), each
the largest over the eight slots.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
   * - CDS result less the exact kernel of the storage nodes' falls
       (freeze_cds_error)
     - 4 %
     - +1.14 % (lowpass)
     - -2.68 % (lowpass)
   * - kernel of the storage nodes less their followers' sources at the
       signal read's shutter fall (freeze_cds_return)
     - 0.2 %
     - +0.040 %
     - +0.051 %

The largest error is that of the lowpass slots, whose window reaches
0.95 V at fast_hot, and it follows the gain drift that the normal frame's
full-white lowpass shows at the same corners. The model runs the test
images in the CDS mode as well (section 6).

4. Blocks
---------

The channel is built from the leaf blocks in the following table, one
subcircuit a file in ip/. ip/channel.spice instantiates them.

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Circuit
   * - pixel
     - 9
     - 0.7/0.4 um PMOS hard reset with a 0.3/0.4 um dummy clocked in
       antiphase, 4/1 um NMOS follower with a 2 uA sink switched by
       sink_en, CMOS transmission-gate shutter, 400 fF cap_cmim storage
   * - replica
     - 1
     - pixel of nine units with its reset held on
   * - transconductor
     - 9
     - 100/0.6 um PMOS pair in source-tied wells, two 10 uA tails gated
       by column enable at their drains and biased from a held copy of the
       tail line on 3 pF, 346.89 um rppd degeneration (five segments) for
       R_eff of 99.4 kOhm, keep-alive of 1/20 of a tail into each output
   * - multiplier
     - 9
     - two cascoded NMOS diodes, binary copies of 1, 2, 4 and 8 units of
       8/3.5 um selected by source switches with their gates parked on
       vpark, sign by swapping the diode inputs, cascoded 240/1.5 um PMOS
       return mirror with a 2 uA standby on 6/6 um sinks
   * - summer
     - 1
     - Miller two-stage amplifier with a PMOS input pair, 40 uA and 120 uA
       stages, 25 kOhm feedback of 23.0 kOhm rppd and a 2.07 kOhm rsil
       section with 0.45 pF cap_cmim across it; the inverting gate is a
       pin of its own (gate), which the channel ties to SUM
   * - level_shifter
     - 4
     - hv NMOS pull-downs, 1/2 um cross-coupled hv PMOS keepers, input
       complement on VDDD, three-stage hv buffers; each output comes from
       the opposite core node, so the rising output leads
   * - bias
     - 1
     - 10 uA from IBIAS into vbn, vbp, the tail line vbt, the cascode lines
       vcasn and vcasp (16 uA legs each) and the parking line vpark, each
       decoupled, 81 uA in all

Column enable gates the transconductors' tails, so no tail current flows
while the pixels integrate. Each transconductor runs its tails from its own
held copy of the tail line, so their gate charge never reaches the shared
line vbt. The multiplier of one input, the summer, the transconductor and
the bias block are drawn (section 7), and every channel testbench simulates
their extracted layouts, nine instances of one extracted multiplier and of
one extracted transconductor.

5. Results
----------

The figures below come from the local run of `.ci/run` on a clean clone of
commit b1a8911 (2026-12-22), with the multiplier, the summer, the
transconductor and the bias block extracted and the other blocks as
schematics, unless a table says otherwise. In that run
signoff/multiplier.toml and signoff/transconductor.toml ended in SIGNOFF
PASS, and signoff/conv.toml and signoff/summer.toml in SIGNOFF OPEN. Their
open items are those of signoff/pending: the overshoot row, which no design
has met yet, and the halved Miller capacitor, which the loop gain read at a
real break no longer catches. signoff/bias.toml ends in SIGNOFF OPEN on the
bias block's start-up row, whose figures come from the run that section 5.4
names. Every row of the specification is met. No release run was made with
this design. The sources are named in the tables: extracted (the channel
with the four drawn blocks extracted), schematic, model (the real-number
model with parameters from block simulations at the same corner), RTL, or
routed (the sequencer after the stock flow).

5.1 Summary
~~~~~~~~~~~

Every row of the specification is given in the following table with its
worst figure over the corners that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - kernel RMS error, typical
     - 3 %
     - 0.50 % (Laplace)
     - typ
     - extracted
   * - kernel RMS error, every corner
     - 4 %
     - 1.72 % (lowpass)
     - fast_hot
     - extracted
   * - settling to 1 % after column enable
     - 200 ns
     - 168.8 ns
     - fast_hot
     - extracted
   * - storage-node linear swing
     - at least 0.5 V
     - 1.33 V
     - slow_cold
     - schematic
   * - storage-node deviation from a line over 0.5 V
     - 2 %
     - 0.10 %
     - slow_cold
     - schematic
   * - output offset sigma, Laplace, 30 samples
     - 12 mV
     - 9.48 mV
     - typ
     - extracted
   * - output noise, lowpass (estimate)
     - 2 mV
     - 0.96 mV, of which 0.35 mV sampled kTC
     - slow_cold at 125 C
     - extracted
   * - power, every block on
     - 4 mW
     - 2.14 mW
     - typ
     - extracted
   * - model agreement, largest over the four kernels
     - 0.5 %
     - 0.18 % (typ 0.12 %, slow_cold 0.07 %)
     - fast_hot
     - model against extracted
   * - summer phase margin with its loads
     - at least 60 deg
     - 74.3 deg, loop broken at the inverting gate
     - fast_hot
     - extracted
   * - summer deviation from a line, 0.5 to 2.5 V
     - 2 %
     - 0.0023 %
     - fast_hot at 3.0 V
     - extracted
   * - level shifter delay
     - 12.5 ns
     - 2.05 ns
     - slow_cold
     - schematic
   * - level shifter delay, VDDA at 3.6 V
     - 12.5 ns
     - 1.97 ns
     - slow_cold
     - schematic
   * - logic bench failures
     - 0
     - 0 of 1718 checks around the model, 0 of 1789 on the RTL alone,
       both modes
     - none
     - RTL and model
   * - unknown outputs after reset
     - 0
     - 0
     - none
     - RTL in Icarus
   * - sequencer setup slack, 5 % derate
     - at least 0
     - 18.076 ns
     - slow library
     - routed
   * - sequencer hold slack, 5 % derate
     - at least 0
     - 0.101 ns
     - fast library
     - routed
   * - sequencer routing, antenna, slew, capacitance and fanout
       violations
     - 0
     - 0
     - none
     - routed
   * - storage droop over 20 us (stretch)
     - 20 mV
     - 0.32 mV
     - fast_hot
     - schematic
   * - model kernel RMS error with noise and mismatch (stretch)
     - 1.5 %
     - 1.58 % (lowpass), missed by 0.08 %; 0.57 % at typ, 1.32 % at
       slow_cold
     - fast_hot
     - model, seed 1

The project adds the rows of the following table to the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - frozen replica shift, full-white against dark frame, 30 ms
     - within 3 mV
     - -0.27 mV
     - fast_hot
     - extracted
   * - lowpass error of a full-white frame after 30 ms
     - within 4 %
     - +1.91 % at slow_cold, -1.31 % at fast_hot
     - both
     - extracted
   * - model lowpass gain error, characterised multiplier
     - within 1 %
     - -0.25 %
     - typ
     - model, extracted multiplier
   * - gain error of one input path, w = +15, -15, +8, -8, +1
     - within 1.5 %
     - -1.42 % at fast_hot, +1.39 % at slow_cold, +0.49 % at typ
     - every corner
     - extracted multiplier and transconductor
   * - kernel RMS error with half of the specification's margin
     - 2 %
     - 1.72 % (lowpass)
     - fast_hot
     - extracted
   * - overshoot of a full-scale step, in percent of the step
     - 10 %
     - 59.4 % at typ, 57.6 % at slow_cold, 58.6 % at fast_hot, missed
       and pending
     - every corner
     - extracted

5.2 Kernel error
~~~~~~~~~~~~~~~~

The kernel RMS error of each test kernel over the 16 windows of the patch is
given in the following table, in percent of the 1.0 V full scale, untrimmed
and referred to the 1.2 V zero level, on the extracted channel and on the
model with the parameters of the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - Roberts
     - Sobel
     - Laplace
     - Lowpass
   * - typ (tt, 3.3 V, 27 C)
     - extracted
     - 0.44
     - 0.38
     - 0.50
     - 0.33
   * - typ (tt, 3.3 V, 27 C)
     - model
     - 0.56
     - 0.34
     - 0.53
     - 0.37
   * - typ (tt, 3.3 V, 27 C)
     - model, noise and mismatch (seed 1)
     - 0.43
     - 0.42
     - 0.49
     - 0.57
   * - slow_cold (ss, 3.0 V, -40 C)
     - extracted
     - 0.47
     - 0.28
     - 0.39
     - 0.97
   * - slow_cold (ss, 3.0 V, -40 C)
     - model
     - 0.52
     - 0.26
     - 0.38
     - 1.04
   * - slow_cold (ss, 3.0 V, -40 C)
     - model, noise and mismatch (seed 1)
     - 0.41
     - 0.35
     - 0.37
     - 1.32
   * - fast_hot (ff, 3.6 V, 125 C)
     - extracted
     - 1.15
     - 1.06
     - 1.36
     - 1.72
   * - fast_hot (ff, 3.6 V, 125 C)
     - model
     - 1.32
     - 1.02
     - 1.43
     - 1.74
   * - fast_hot (ff, 3.6 V, 125 C)
     - model, noise and mismatch (seed 1)
     - 1.26
     - 1.09
     - 1.41
     - 1.58
   * - ff_hot_3v0 (ff, 3.0 V, 125 C, bcs)
     - extracted
     - 1.05
     - 0.64
     - 1.07
     - 1.43
   * - ff_hot_3v0 (ff, 3.0 V, 125 C, bcs)
     - model
     - 1.11
     - 0.64
     - 1.21
     - 1.44
   * - ss_cold_3v6 (ss, 3.6 V, -40 C, wcs)
     - extracted
     - 0.67
     - 0.43
     - 0.62
     - 1.04
   * - ss_cold_3v6 (ss, 3.6 V, -40 C, wcs)
     - model
     - 0.76
     - 0.41
     - 0.60
     - 0.98

The three corners' rows come from the local run of `.ci/run` on a clean
clone of commit b1a8911 (2026-12-22), with all four drawn blocks extracted,
and are those of the run of commit beccc27 to the printed digit.
The model's agreement, the largest difference of its kernel RMS error
from the transistors' over the four kernels, is 0.12 % at typ, 0.07 % at
slow_cold and 0.18 % at fast_hot (Roberts), against the specification's
0.5 %. The crossing rows come from `signoff sim
signoff/crossings/crossings.toml kernel --corner ff_hot_3v0` of
2026-12-21 (commit c358a87, agreement 0.14 %) and of the same command at
ss_cold_3v6 (commit aef7758, agreement 0.09 %), both with the
transconductor and the bias block as schematics, and were not run again
with them drawn. The first run at
ss_cold_3v6 stopped in the characterisation's summer deck on a singular
matrix inside R_F, which the deck now avoids (model notes, section 9). The rsil section of R_F follows the temperature
drift of the pairs' 2/gm share, which took the lowpass from 3.12 % to
1.60 % at fast_hot and from 1.94 % to 1.09 % at slow_cold (CI run of
commit c358a87). With the transconductor and the bias block drawn the
lowpass reads 1.72 % at fast_hot and 0.97 % at slow_cold, and one input
path's gain stays within 1.42 % at the three corners (input_path bench).

.. image:: kernel_typ.png

5.3 Power
~~~~~~~~~

The supply power in each phase of the frame is given in the following
table, averaged over the 16 window frames of the kernel bench (VDDA and
VDDD together). The kernel deck's converter model shares VDDA, so its level
shifter and switch are counted too, unlike in the power row. The freeze
and the slots carry the tail currents, and reset and integration do not.
Integration lasts 100 ns in the kernel bench. The power row itself is taken
with every line on at once, which the sequencer never does.

.. list-table::
   :header-rows: 1

   * - Phase
     - typ
     - slow_cold
     - fast_hot
   * - reset
     - 1.19 mW
     - 1.05 mW
     - 1.32 mW
   * - integration
     - 1.17 mW
     - 1.04 mW
     - 1.31 mW
   * - freeze
     - 2.08 mW
     - 1.85 mW
     - 2.31 mW
   * - conversion
     - 1.91 mW
     - 1.69 mW
     - 2.14 mW


5.4 Start-up
~~~~~~~~~~~~

After a 100 ns supply ramp, with IBIAS rising with VDDA, the bias lines are
not within 3 mV of their levels 1.5 us later. The parking line, which
carries the nine multipliers' decoupling, is still 418 mV off at slow_cold
and needs 2.38 us from the start of the ramp to come within 3 mV
(bias_start_error, failing, listed in signoff/pending). No row of the
specification sets a start-up time. The following table gives the worst
line at each corner from the bias testbench, with the extracted bias block
and nine instances of each of its loads (`signoff sim signoff/bias.toml
bias` at commit efed0f2, 2026-12-22).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst line
     - Off its level 1.5 us into the run
     - Every line within 3 mV from
   * - typ
     - vpark
     - 202.5 mV
     - 2.12 us
   * - slow_cold
     - vpark
     - 418.3 mV
     - 2.38 us
   * - fast_hot
     - vpark
     - 43.3 mV
     - 1.90 us

The supply current rises for more than 2 us, so the channel testbenches
hold the pixels at reset for 1.5 us and the power bench measures from 3 us.
Between frames the pixels stay at reset with the shutter open and the sinks
on.

.. image:: settle_fast_hot.png

.. image:: pixel_transfer.png

6. Model
--------

The real-number model (model/) is SystemVerilog with one module a block
around the sequencer's own RTL. Its transfers are given in the following
table. Every parameter is measured at the corner by short decks on the
blocks' own netlists, extracted where a block is drawn (tools/characterise.py,
about two CPU minutes a corner), and the model runs a patch in about two
seconds.

.. list-table::
   :header-rows: 1

   * - Block
     - Transfer
   * - pixel
     - photodiode drop Q/C_PD, storage node V_dark - g d - c d^2 while
       the shutter is open, and after a CDS reopen a fall from the held
       level at the sink's slew rate that then settles
   * - replica
     - its dark level plus a shift with the picture's mean drop, from the
       tails' turn-on in the freeze, and the pixel's return after a reopen
   * - transconductor
     - x = i R_S + U ln((I_T + i)/(I_T - i)), so that
       R_eff = R_S + 2U/I_T and the pair compresses as it steers
   * - multiplier
     - direct ratio times the direct diode's input less the return ratio
       times the return diode's for each selected bit, plus a residue,
       settling as a second-order low-pass
   * - summer
     - V_zero + V_os + R_F I A/(1 + A) inside its output limits, settling
       as a second-order low-pass
   * - converter
     - tracks while sample is low, holds with a step, slope and curvature

The model's kernel errors and their agreement with the transistors are in
section 5.2. With noise and mismatch (+noisy=1, seed 1) each pixel draws the
kTC of its photodiode and storage node, each transconductor its
input-referred noise from .noise once a slot and an offset and R_S error
from a fixed-seed Monte Carlo of the kit's mismatch models, and each
multiplier bit a ratio error.

The records that are too long for CI run on the model through
`make records` at the three corners, with the parameters that the
characterise bench measures at each (2026-12-21, about 27 minutes on two
cores). They were made before R_F gained its rsil section
and were not run again, so their corner figures still carry the gain drift
that the section removes. They are given in the following table.

.. list-table::
   :header-rows: 1

   * - Record
     - typ
     - slow_cold
     - fast_hot
   * - four 16 x 16 test images (tests/cases/images), every window, RMS
       error of Roberts, Sobel and Laplace
     - 0.33 to 0.48 %
     - 0.16 to 0.93 %
     - 0.82 to 1.25 %
   * - the same, lowpass
     - 0.28 to 0.43 %
     - 1.56 to 1.85 %
     - 2.07 to 2.62 %
   * - worst single window of the images
     - -8.0 mV
     - +27.1 mV
     - -37.4 mV
   * - one input over w = -15..15 and x up to 0.5 V, worst error
     - -13.8 mV (w = -15)
     - -32.3 mV (w = -15)
     - -23.8 mV (w = +15)
   * - gain of one input for x up to 0.3 V
     - 1.4 % high
     - 3.5 % high
     - 1.5 % low
   * - kernel error with noise and mismatch, seeds 1 to 100, mean RMS
       over the four kernels
     - 0.41 to 0.77 %
     - 0.52 to 1.97 %
     - 1.24 to 3.16 %
   * - the same, largest RMS of any seed
     - 1.81 % (Roberts)
     - 3.13 % (lowpass)
     - 4.11 % (lowpass)
   * - seeds at which a kernel exceeds 1.5 %
     - 7 of 100
     - 83 of 100
     - 100 of 100

With noise and mismatch, the lowpass at the corners carries the gain drift
of the 2/gm share on top of the spread, so the stretch row of 1.5 % is met
at typical with the kernel bench's seed only. The noise is an estimate from
stationary .noise with the tails on, and the mismatch sigmas come from
eight fixed-seed samples of each block.

In the CDS mode the model's pixels keep their photodiode's reset kTC
through both reads and draw the storage kTC at both shutter falls. At the
reopen each storage node falls from its held level at the slew rate of
the sink current into the node and then settles, with the slew and time
constant that the pixel deck measures on a CDS frame (4.39 to 5.36 V/us and
16.6 to 18.1 ns over the corners). The normal mode's held outputs are
unchanged to 1 uV. `make records-images-cds` runs the four test images in
the CDS mode and, beside it, in the normal mode, on the noisy model at
seed 1, each frame at t_int code 0 (the shortest CDS exposure for four
slots). A window's CDS result is the held output of its signal read less
that of its reset read in the same slot, and its error is that less the
exact kernel of the storage nodes at the two shutter falls. The RMS errors
over the 784 windows of the four images are given in the following table,
in percent of full scale, from the run at commit b63de79 on 2026-12-22
with the parameters of `make records-params` of 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Kernel
     - typ, CDS
     - typ, normal
     - slow_cold, CDS
     - slow_cold, normal
     - fast_hot, CDS
     - fast_hot, normal
   * - Roberts
     - 0.19 %
     - 0.28 %
     - 0.35 %
     - 0.39 %
     - 0.27 %
     - 0.74 %
   * - Sobel
     - 0.21 %
     - 0.51 %
     - 0.31 %
     - 0.43 %
     - 0.25 %
     - 0.95 %
   * - Laplace
     - 0.14 %
     - 0.35 %
     - 0.20 %
     - 0.23 %
     - 0.21 %
     - 0.91 %
   * - lowpass
     - 0.73 %
     - 0.65 %
     - 1.24 %
     - 1.20 %
     - 0.75 %
     - 0.97 %
   * - worst single window (lowpass)
     - +13.5 mV
     - +11.5 mV
     - +21.2 mV
     - +20.5 mV
     - -15.9 mV
     - -15.0 mV

The CDS mode removes the offsets, which reach -9.4 mV on Sobel at
fast_hot in the normal mode, but not the gain error, which is 0.3 to 0.9 %
lower than in the normal mode, so the lowpass, whose error is mostly gain,
gains nothing. In the model a full-white storage node has returned to
within 7 uV of its level at the signal read's shutter fall at every corner,
and one at exposure 1.3 to within 42 uV. A return that is not complete
shows as a smaller signal, not as error, because the error is taken
against the storage nodes themselves.

.. image:: model_images.png

.. image:: model_transfer.png

.. image:: model_noise.png

7. Layout
---------

The multiplier of one input, the summer, the transconductor and the bias
block are drawn by short Magic Tcl scripts (layout/BLOCK.tcl), built by
`make layout` and checked by their own configurations
(signoff/BLOCK.toml), which pass DRC, LVS and the lef check. The kit's
DRC deck, as signoff runs it, flags under LU.b only an N+ diffusion that
has no part within 20 um of a substrate tie. A KLayout region script, run
once on the four blocks' GDS at commit f5c7543 (2026-12-24) and not kept
in the project, found every part of every N+ diffusion outside an n-well
within 20 um of a substrate tie and every part of every P+ diffusion in an
n-well within 20 um of a well tie (multiplier notes, section 5.1). Each
block has one row of its own at the three corners. The rows of the
multiplier, the summer and the transconductor hold, and the bias block's
start-up row fails (section 5.4). Every channel testbench simulates their
extracted netlists (capacitance only) with parallel fingers merged back
into devices and wiring capacitors under 0.1 fF left out, nine instances
of one extracted multiplier and of one extracted transconductor. The sequencer is
placed and routed by the kit's stock OpenROAD flow (flow/sequencer_flow.sh).
The drawn blocks are given in the following table, from the same CI run
but for the bias block's start-up figures, which come from the run of
section 5.4.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Matching or timing
     - Own row
   * - multiplier
     - 156.8 x 184.6 um
     - 28948 um2
     - each side's diode and copy units (8/3.5 um) in one common-centroid
       row of 21 units with dummies at the ends, return mirror interdigitated
       ABBA and BAAB in two rows
     - weight error at most 0.35 %: 0.11 % typ, 0.07 % slow_cold, 0.21 %
       fast_hot
   * - summer
     - 97.9 x 49.7 um
     - 4863 um2
     - input pair and mirror load each ABBA between dummies; R_F as a
       straight rppd part and two rsil segments
     - phase margin at least 60 deg, loop broken at the gate pin:
       88.6 deg typ, 101.5 deg slow_cold, 74.2 deg fast_hot
   * - transconductor
     - 82.2 x 105.4 um
     - 8666 um2
     - input pair as four units A B B A about one centroid, each in a
       source-tied n-well of its own with a dummy finger on its outer
       side; R_S as five straight rppd segments under the pair; tails side
       by side with their switches mirrored; the held tail line shielded
       from column enable by a VDDA track
     - R_eff at balance within 88.1 to 111.0 kOhm: 99.1 kOhm typ,
       105.5 kOhm slow_cold, 94.3 kOhm fast_hot
   * - bias
     - 187.8 x 98.1 um
     - 18424 um2
     - each mirror's units in one row with dummies at the ends; every
       resistor one straight rppd segment; decoupling capacitors beside
       their lines
     - every line within 3 mV of its level 1.5 us into a run that starts
       with a supply ramp, failing: 202.5 mV typ, 418.3 mV slow_cold,
       43.3 mV fast_hot (section 5.4)
   * - sequencer
     - 176.6 x 176.6 um die, 19737 um2 core
     - 8174 um2 of 478 cells (71 flip-flops)
     - 40 MHz with a 5 % derate: setup slack 18.076 ns (slow), hold slack
       0.101 ns (fast)
     - no routing or antenna violation

The weight error is the largest deviation of the change in SUM current from
zero to full input from w times a quarter of the input change, over
w = -15..15, in percent of the ideal at \|w\| = 15. The summer testbench
loads SUM with the extracted multiplier itself, nine in parallel, and breaks
the loop between SUM and the gate pin with Middlebrook's double injection. The sequencer's parasitics
come from the kit's one RC corner at both libraries, and it has no LVS,
because the flow's own LVS target fails as installed.

.. image:: multiplier_layout.png

.. image:: summer_layout.png

.. image:: transconductor_layout.png

.. image:: bias_layout.png

.. image:: sequencer_layout.png

7.1 Abstracts
~~~~~~~~~~~~~

Every drawn block has a LEF abstract, build/lef/BLOCK.lef, which `make lef`
writes with Magic from the block's GDS. It is a macro of CLASS BLOCK of the
GDS's full size. Each pin is the port label's wire on the label's own layer,
and every other piece of metal, the rest of the pin's net included, is an
obstruction of its own shape, so the block can be routed over where it has
no metal. The build refuses a pin that holds no clear 0.29 um square with
nothing over it on the layer above or any shape past the footprint, and
signoff's lef check passes the four abstracts below. The tables of sections
7.2 to 7.5 were written by
`python3 tools/lef_pins.py build/lef/BLOCK.lef --describe layout/BLOCK.pins`,
and the same command on the abstracts that the CI run of commit beccc27
built gave the same tables (2026-12-21). The multiplier's table was written
again from the abstract that `make lef` built at commit f5c7543
(2026-12-24). The
directions and functions come from layout/BLOCK.pins, which follows the
schematic, and the layer column names the layer from which each pin is
reached.

7.2 Multiplier abstract
~~~~~~~~~~~~~~~~~~~~~~~

The multiplier is 156.80 x 184.62 um (28948 um2). Its pins are given in the
following table, with the rectangle of each from the block's lower-left
corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Rectangle (um)
     - Function
   * - ia
     - input
     - Metal3, from Metal4
     - x 50.55 to 50.85, y 63.02 to 63.92
     - current of the transconductor's side A, into a diode
   * - ib
     - input
     - Metal3, from Metal4
     - x 49.95 to 50.25, y 63.62 to 64.52
     - current of the transconductor's side B, into a diode
   * - w0
     - input
     - Metal3, from Metal4
     - x 29.55 to 29.85, y 2.37 to 129.42
     - weight bit 0 (1 unit), VDDA level
   * - w1
     - input
     - Metal3, from Metal4
     - x 28.95 to 29.25, y 2.97 to 130.02
     - weight bit 1 (2 units), VDDA level
   * - w2
     - input
     - Metal3, from Metal4
     - x 28.35 to 28.65, y 3.57 to 130.62
     - weight bit 2 (4 units), VDDA level
   * - w3
     - input
     - Metal3, from Metal4
     - x 27.75 to 28.05, y 4.17 to 131.22
     - weight bit 3 (8 units), VDDA level
   * - s
     - input
     - Metal3, from Metal4
     - x 27.15 to 27.45, y 55.47 to 128.82
     - weight sign (1 = negative), VDDA level
   * - sum
     - output
     - Metal3, from Metal4
     - x 54.15 to 54.45, y 106.57 to 180.92
     - weighted current into the summing node
   * - vbn
     - input
     - Metal3, from Metal4
     - x 51.75 to 52.05, y 111.07 to 111.97
     - NMOS bias of the return mirror's standby sinks
   * - vcasn
     - input
     - Metal3, from Metal4
     - x 52.95 to 53.25, y 34.17 to 111.97
     - NMOS cascode bias
   * - vcasp
     - input
     - Metal3, from Metal4
     - x 52.35 to 52.65, y 168.07 to 168.97
     - PMOS cascode bias of the return mirror
   * - vpark
     - input
     - Metal3, from Metal4
     - x 51.15 to 51.45, y 54.57 to 56.87
     - parking level of unselected copy gates
   * - vdda
     - supply
     - Metal3, from Metal4
     - x 53.55 to 53.85, y 1.77 to 183.77
     - analog supply
   * - vss
     - supply
     - Metal3, from Metal4
     - x 54.75 to 55.05, y 0.42 to 123.97
     - ground

7.3 Summer abstract
~~~~~~~~~~~~~~~~~~~

The summer is 97.88 x 49.68 um (4863 um2). Its pins are given in the
following table, with the rectangle of each from the block's lower-left
corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Rectangle (um)
     - Function
   * - sum
     - inout
     - Metal3, from Metal4
     - x 4.02 to 64.23, y 25.73 to 26.13
     - summing node: multiplier currents in, R_F and C_F to OUT
   * - gate
     - input
     - Metal3, from Metal4
     - x 3.92 to 16.68, y 41.95 to 42.35
     - inverting input (pair gate), tied to SUM by the channel
   * - vzero
     - input
     - Metal3, from Metal4
     - x 7.58 to 13.02, y 31.51 to 31.91
     - non-inverting input, 1.2 V zero level
   * - out
     - output
     - Metal3, from Metal4
     - x 39.65 to 97.18, y 27.73 to 28.13
     - result, to the converter
   * - vbp
     - input
     - Metal3, from Metal4
     - x 22.24 to 60.14, y 41.95 to 42.35
     - PMOS bias of the tail and the output source
   * - vdda
     - supply
     - Metal1, from Metal2
     - x 0.60 to 61.68, y 44.53 to 45.33
     - analog supply
   * - vss
     - supply
     - Metal1, from Metal2
     - x 0.60 to 42.85, y 11.53 to 12.33
     - ground

7.4 Transconductor abstract
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transconductor is 82.20 x 105.42 um (8666 um2). Its pins are given in
the following table, with the rectangle of each from the block's lower-left
corner. The inputs and the control lines run up the left edge, the outputs
leave on the right edge towards the multiplier, and the supplies are Metal1
bars across the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Rectangle (um)
     - Function
   * - inp
     - input
     - Metal3, from Metal4
     - x 0.00 to 0.30, y 17.57 to 18.47
     - storage node of one pixel, gate of side A
   * - inn
     - input
     - Metal3, from Metal4
     - x 0.60 to 0.90, y 16.97 to 17.87
     - storage node of the replica, gate of side B
   * - col_en
     - input
     - Metal3, from Metal4
     - x 1.80 to 2.10, y 38.82 to 105.42
     - column enable, VDDA level, high opens the hold switch
   * - col_en_n
     - input
     - Metal3, from Metal4
     - x 1.20 to 1.50, y 38.22 to 105.42
     - column enable inverted, VDDA level, low turns the tails on
   * - ia
     - output
     - Metal3, from Metal4
     - x 81.30 to 81.60, y 30.12 to 51.27
     - current of side A, into the multiplier's diode
   * - ib
     - output
     - Metal3, from Metal4
     - x 81.90 to 82.20, y 30.72 to 51.87
     - current of side B, into the multiplier's diode
   * - vbt
     - input
     - Metal3, from Metal4
     - x 3.00 to 3.30, y 40.02 to 105.42
     - tail line from the bias block
   * - vdda
     - supply
     - Metal1, from Metal2
     - x 4.20 to 80.10, y 36.87 to 37.17
     - analog supply
   * - vss
     - supply
     - Metal1, from Metal2
     - x 2.40 to 80.10, y 0.42 to 0.72
     - ground

7.5 Bias abstract
~~~~~~~~~~~~~~~~~

The bias block is 187.81 x 98.10 um (18424 um2). Its pins are given in the
following table, with the rectangle of each from the block's lower-left
corner. Every pin is a Metal3 spine that runs up the block's left edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Rectangle (um)
     - Function
   * - ibias
     - input
     - Metal3, from Metal4
     - x 3.60 to 3.90, y 6.35 to 98.10
     - 10 uA reference current, into the reference diode
   * - vbn
     - output
     - Metal3, from Metal4
     - x 3.00 to 3.30, y 7.35 to 98.10
     - NMOS bias of the pixel sinks and the return mirror's standby sinks
   * - vbp
     - output
     - Metal3, from Metal4
     - x 2.40 to 2.70, y 15.45 to 98.10
     - PMOS bias of the summer's tail and output source
   * - vbt
     - output
     - Metal3, from Metal4
     - x 1.80 to 2.10, y 8.45 to 98.10
     - tail line of the transconductors, held in each one
   * - vcasn
     - output
     - Metal3, from Metal4
     - x 1.20 to 1.50, y 19.65 to 98.10
     - NMOS cascode bias of the multipliers
   * - vcasp
     - output
     - Metal3, from Metal4
     - x 0.60 to 0.90, y 16.65 to 98.10
     - PMOS cascode bias of the return mirrors
   * - vpark
     - output
     - Metal3, from Metal4
     - x 0.00 to 0.30, y 20.25 to 98.10
     - parking level of the multipliers' unselected copy gates
   * - vdda
     - supply
     - Metal3, from Metal4
     - x 5.40 to 5.70, y 1.35 to 98.10
     - analog supply
   * - vss
     - supply
     - Metal3, from Metal4
     - x 6.00 to 6.30, y 4.35 to 98.10
     - ground

8. Verification
---------------

The figures come from the benches in the following table. Plain ngspice
decks in benches/ run at the corners of their rows, and command benches
run their own simulations through the corner's models and the blocks'
netlists that signoff gives them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - kernel (command)
     - the kernel deck (whole channel, sequencer through d_cosim and
       Verilator), the block characterisation and the model
     - error_pct once per kernel, agreement_pct, noisy_error_pct, power
       in each phase
   * - settle
     - whole channel, lines from kit buffers
     - settle_ns and overshoot_pct for each slot
   * - pixel
     - pixel and replica with level shifters
     - swing_v, nonlinearity_pct, droop_mv
   * - offset
     - whole channel, 30 mismatch samples, one dark CDS frame at the
       shortest t_int with one slot a read
     - offset_mv (Laplace, signal read), cds_offset_mv (signal read less
       reset read)
   * - noise
     - whole channel, .noise plus kTC
     - noise_mv, and cds_noise_mv for two reads
   * - power
     - whole channel, every block on
     - power_mw once per kernel
   * - freeze
     - whole channel with PWL lines, 30 ms of integration, then a lit CDS
       frame at the shortest t_int with eight slots a read
     - replica_shift_mv, lowpass_error_pct, cds_error_pct,
       cds_return_pct
   * - summer
     - summer with the extracted multiplier (m = 9) on SUM and the
       converter on OUT, loop broken at the gate pin
     - phase_margin_deg, nonlinearity_pct
   * - level_shifter
     - level shifter with its load
     - delay_ns for both edges of both outputs
   * - model_check (command)
     - the multiplier characterised at typical, the model on one uniform
       window
     - gain_error_pct
   * - logic (command)
     - the sequencer RTL alone, then the model with parameters from typical,
       under Verilator
     - failures, checks
   * - logic_reset (command)
     - the sequencer RTL in Icarus
     - unknown_outputs
   * - logic_flow (command)
     - the stock OpenROAD flow and timing at the slow and fast libraries
     - setup_slack_ns, hold_slack_ns, violations
   * - input_path
     - one transconductor, multiplier and the bias block, with the
       feedback cell as the reference of the current
     - gain_error_pct once per weight, offset, settling and headroom of
       one input
   * - characterise (command)
     - the block characterisation alone, for the model's records
     - none

The kernel bench runs a dark frame and then the 16 windows of a 6x6 patch
(tests/cases/patch.txt, written by tools/make_patch.py), each as a frame of
four slots with one test kernel a slot. The patch holds a full-white block
that drives the lowpass to full scale, vertical, horizontal and diagonal
edges, a gradient and one pixel exposed to 1.6 times full swing. The kernel
error of a window is the held converter voltage, less 1.2 V, less the exact
kernel applied to the nine signals, in percent of 1.0 V. Each signal is the
storage node at the shutter's falling edge in the dark frame less the same
node at that edge in the window's frame. Nothing is trimmed. The model runs
the same patch, and its error is taken alike from its own storage nodes.
agreement_pct is the largest absolute difference between the model's and
the transistors' kernel RMS error over the four kernels.

The logic bench runs frames with n_slots codes 0 and 7, the shortest and
longest integration codes (the longest on the RTL alone), start held high
and pulsed, and reset in the middle of a frame. It checks the freeze order,
the strobe 200 ns after column enable in every slot, the idle state, the
held outputs against the exact kernel within 20 mV, and that the summer
output at the strobe is within 1 mV of its value one clock later, which a
strobe one clock early misses.
In the CDS mode, in both builds and with n_slots 0 and 7, it checks that
the reset read comes before the signal read, that reset_read is high on
every reset-read slot and on no other, that a change of cds inside a frame
changes nothing, that a code below the shortest CDS t_int starts the freeze
two clocks after the last reset-read slot and a longer one puts the signal
read's shutter fall t_int + 8 clocks after the reset read's, and, around
the model, each CDS result against the exact kernel. In both modes the
shutter must never be open while the sinks are off.

The planted faults are given in the following table. Each is a patch that
signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - summer_miller_halved
     - the summer's Miller capacitor halved in schematic and layout
     - not caught: 62.4 deg at fast_hot, listed in signoff/pending
   * - summer_nulling_short
     - the summer's nulling resistor drawn a tenth as long in schematic
       and layout
     - summer_phase_margin (46.9 deg at fast_hot)
   * - multiplier_copy_short
     - a 4-unit multiplier copy drawn as 3 units in schematic and layout
     - model_multiplier_gain
   * - multiplier_unit_swapped (signoff/multiplier.toml)
     - a multiplier unit wired to the wrong side in the layout script
     - LVS
   * - sample_early
     - the converter strobe raised one clock early
     - logic_failures
   * - cds_reopen_without_sinks
     - the shutter reopened after the reset read with the sinks still
       off, which come on only at the freeze
     - logic_failures

The converter is modelled by the channel's own level shifter on sample
driving an hv transmission gate into a 1 pF cap_cmim, which tracks while
sample is low and holds from its rising edge. ngspice has no periodic noise
analysis, so noise_mv is an estimate: the integrated output noise of .noise
with the pixels tracking, plus the sampled kTC of the photodiode reset and
the storage capacitor of the pixels and the replica, referred to the output
with the lowpass weights. It counts the pixels' own noise twice.

The whole CI run of commit b1a8911, with the CDS mode, took 179.8 CPU
minutes (10791 s of user and system time) and 38.2 minutes on 8 cores,
against 180.0 CPU minutes and 33.4 minutes for commit beccc27 before it.
The KLU solver in the offset, settle, freeze and power decks took back the
CPU time of the CDS frames, and the freeze bench's lit CDS frame, which
starts late in the run, lengthened its tail. A run with seven cores for
the channel (commit e89a66e) took 36.1 minutes and 198.4 CPU minutes, and
a second run of the code of commit b1a8911 with six (commit 3e254af) 41.6
minutes and 196.7 CPU minutes, so two runs of the same code differ by more
than the setting changes (bench notes, sections 16 and 18). The kernel command took 22.5 to 23.0 minutes a corner in the run of
commit b1a8911, and 23.8 to 24.5 in that of commit beccc27. At typ it took 1365 s of CPU
time with the transconductor and the bias block extracted against 1367 s
with their schematics, run side by side (bench notes, section 17). The
CPU time is at the 180 minutes of the plan's budget, and the wall time
over the specification's aim of 30 minutes, which signoff/pending lists.
