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
   * - pix_rst_n, shutter, sink_en, col_en
     - output
     - lines to the level shifters
   * - sample
     - output
     - converter strobe, rising 200 ns after col_en
   * - slot[2:0], busy
     - output
     - slot being converted, frame in progress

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
       tail line on 3 pF, 347.5 um rppd degeneration for R_eff of
       99.6 kOhm, keep-alive of 1/20 of a tail into each output
   * - multiplier
     - 9
     - two cascoded NMOS diodes, binary copies of 1, 2, 4 and 8 units of
       8/3.5 um selected by source switches with their gates parked on
       vpark, sign by swapping the diode inputs, cascoded 240/1.5 um PMOS
       return mirror with a 2 uA standby on 6/6 um sinks
   * - summer
     - 1
     - Miller two-stage amplifier with a PMOS input pair, 40 uA and 120 uA
       stages, 25 kOhm rppd feedback with 0.45 pF cap_cmim across it
   * - level_shifter
     - 4
     - hv NMOS pull-downs, 1/2 um cross-coupled hv PMOS keepers, input
       complement on VDDD, three-stage hv buffers; each output comes from
       the opposite core node, so the rising output leads
   * - bias
     - 1
     - 10 uA from IBIAS into vbn, vbp, the tail line vbt, the cascode lines
       vcasn and vcasp and the parking line vpark, each decoupled

Column enable gates the transconductors' tails, so no tail current flows
while the pixels integrate. Each transconductor runs its tails from its own
held copy of the tail line, so their gate charge never reaches the shared
line vbt. The multiplier of one input and the summer are drawn (section 6),
and every channel testbench simulates their extracted layouts.

5. Results
----------

The figures below come from one local run of `.ci/run` on a clean clone of
commit edb7cbf (2026-12-21), with the multiplier and the summer extracted and
the other blocks as schematics, unless a table says otherwise. That run
exited 0, with signoff/conv.toml in SIGNOFF OPEN on the model and logic
rows, which are not built yet.

5.1 Kernel error
~~~~~~~~~~~~~~~~

The kernel RMS error of each test kernel over the 16 windows of the patch is
given in the following table, in percent of the 1.0 V full scale, untrimmed
and referred to the 1.2 V zero level. The specification's limits are 3 % at
typical and 4 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Roberts
     - Sobel
     - Laplace
     - Lowpass
   * - typ (tt, 3.3 V, 27 C)
     - 0.40
     - 0.38
     - 0.50
     - 0.30
   * - slow_cold (ss, 3.0 V, -40 C)
     - 0.76
     - 0.40
     - 0.58
     - 1.94
   * - fast_hot (ff, 3.6 V, 125 C)
     - 1.47
     - 1.22
     - 1.58
     - 3.12

The worst single window misses by 6.4 mV at typical (Roberts), 29.8 mV at
slow_cold and 49.4 mV at fast_hot (both on the lowpass). The input_path
bench (`signoff sim signoff/conv.toml input_path --schematic`, 2026-12-21)
shows the gain of one input path 3.0 % high at slow_cold and 2.9 % low at
fast_hot, from the gm share of R_eff that the rppd of R_F does not track,
and the corner figures are largest on the full-white lowpass window.

.. image:: kernel_typ.png

5.2 Other rows
~~~~~~~~~~~~~~

The remaining rows of the specification are given in the following table
with the worst figure over the corners that each row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
   * - settling to 1 % after column enable
     - 200 ns
     - 164.2 ns
     - fast_hot (typ 128.9 ns, slow_cold 134.5 ns)
   * - storage-node linear swing
     - at least 0.5 V
     - 1.33 V
     - slow_cold
   * - storage-node deviation from a line over 0.5 V
     - 2 %
     - 0.10 %
     - slow_cold
   * - output offset sigma, Laplace, 30 samples
     - 12 mV
     - 9.58 mV (mean -4.3 mV)
     - typ
   * - lowpass zero level, 30 samples
     - none
     - mean -2.1 mV, sigma 11.9 mV
     - typ
   * - output noise, lowpass (estimate)
     - 2 mV
     - 0.95 mV, of which 0.35 mV sampled kTC
     - slow_cold at 125 C
   * - power, every block on
     - 4 mW
     - 2.08 mW (1.92 mW with the Sobel kernel), 1.06 mW while the pixels
       integrate
     - typ
   * - summer phase margin with its loads
     - 60 deg
     - 65.4 deg, unity gain near 17 MHz
     - fast_hot
   * - summer deviation from a line, 0.5 to 2.5 V
     - 2 %
     - 0.0027 %
     - fast_hot at 3.0 V
   * - level shifter delay
     - 12.5 ns
     - 2.05 ns (1.97 ns with VDDA at 3.6 V)
     - slow_cold, schematic
   * - storage droop over 20 us (stretch)
     - 20 mV
     - 0.32 mV (schematic)
     - fast_hot

.. image:: settle_fast_hot.png

.. image:: pixel_transfer.png

5.3 Start-up and timing
~~~~~~~~~~~~~~~~~~~~~~~

From a supply ramp the bias lines need about 1 us and the supply current
rises for more than 2 us, so the benches hold the pixels at reset for 1.5 us
and the power bench measures from 3 us. Between frames the pixels stay at
reset with the shutter open and the sinks on. Each whole-channel kernel run
takes about 39 minutes on one thread with the drawn blocks extracted, and
the whole CI run 229 CPU minutes, which is over the budget of 180 and is
listed in signoff/pending.

6. Layout
---------

The multiplier of one input and the summer are drawn by short Magic Tcl
scripts (layout/multiplier.tcl, layout/summer.tcl), built by `make layout`
and checked by their own configurations, signoff/multiplier.toml and
signoff/summer.toml, which pass DRC, LVS and one row each at the three
corners. Every channel testbench simulates their extracted netlists
(capacitance only) with parallel fingers merged back into devices. The
following table gives the drawn blocks, from `signoff run` of each
configuration on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Matching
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
     - 102.8 x 45.4 um
     - 4671 um2
     - input pair and mirror load each ABBA between dummies
     - phase margin at least 60 deg: 78.7 deg typ, 90.3 deg slow_cold,
       65.4 deg fast_hot

The weight error is the largest deviation of the change in SUM current from
zero to full input from w times a quarter of the input change, over
w = -15..15, in percent of the ideal at |w| = 15. One extracted multiplier
puts 115.8 fF on SUM at typ and 117.1 fF at slow_cold, and the summer
testbench loads SUM with nine of the larger.

.. image:: multiplier_layout.png

.. image:: summer_layout.png

7. Verification
---------------

The figures come from the benches in the following table, each a plain
ngspice deck in benches/ that signoff runs at the corners of its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - kernel
     - whole channel, sequencer through d_cosim and Verilator
     - error_pct once per kernel
   * - settle
     - whole channel, lines from kit buffers
     - settle_ns for each slot
   * - pixel
     - pixel and replica with level shifters
     - swing_v, nonlinearity_pct, droop_mv
   * - offset
     - whole channel, 30 mismatch samples
     - offset_mv (Laplace), lowpass_zero_mv
   * - noise
     - whole channel, .noise plus kTC
     - noise_mv
   * - power
     - whole channel, every block on
     - power_mw once per kernel
   * - summer
     - summer with its loads
     - phase_margin_deg, nonlinearity_pct
   * - level_shifter
     - level shifter with its load
     - delay_ns for both edges of both outputs
   * - input_path
     - one transconductor, multiplier and the bias block
     - gain error, offset, settling and headroom of one input

The kernel bench runs a dark frame and then the 16 windows of a 6x6 patch
(tests/cases/patch.txt, written by tools/make_patch.py), each as a frame of
four slots with one test kernel a slot. The patch holds a full-white block
that drives the lowpass to full scale, vertical, horizontal and diagonal
edges, a gradient and one pixel exposed to 1.6 times full swing. The kernel
error of a window is the held converter voltage, less 1.2 V, less the exact
kernel applied to the nine signals, in percent of 1.0 V. Each signal is the
storage node at the shutter's falling edge in the dark frame less the same
node at that edge in the window's frame. Nothing is trimmed.

The converter is modelled by the channel's own level shifter on sample
driving an hv transmission gate into a 1 pF cap_cmim, which tracks while
sample is low and holds from its rising edge. ngspice has no periodic noise
analysis, so noise_mv is an estimate: the integrated output noise of .noise
with the pixels tracking, plus the sampled kTC of the photodiode reset and
the storage capacitor of the pixels and the replica, referred to the output
with the lowpass weights. It counts the pixels' own noise twice.
