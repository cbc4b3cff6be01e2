.. ---------------------------------------------------------------------------
.. model.rst  real-number model of the channel and its characterisation
.. ---------------------------------------------------------------------------

Real-number model
=================

1. Design
---------

The model in model/ is SystemVerilog with real-valued signals, one module a
block, around the sequencer RTL (rtl/sequencer.sv, unchanged). Every block
advances on a fixed step of 0.25 ns. Verilator builds it with
`make model` into build/model/kernel_bench, a testbench that reads a timed
event list and writes a table with the kernel deck's own columns, so that
tools/kernel_error.py reads both alike. The model does not build in Icarus,
which has no associative arrays with string keys.

Each block follows the equations in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Module
     - Transfer
   * - pixel
     - pixel
     - photodiode drop Q/C_PD from reset release, storage node
       V_dark - g d - c d^2 while the shutter is open, held after it
   * - replica
     - replica
     - its own dark level plus a shift proportional to the picture's mean
       photodiode drop, from the tails' turn-on in the freeze
   * - transconductor
     - transconductor
     - x = i R_S + U ln((I_T + i)/(I_T - i)), outputs I_T + I_K +- i while
       column enable is high and I_K alone otherwise, so that
       R_eff = R_S + 2U/I_T and the pair compresses as it steers
   * - multiplier
     - multiplier
     - per selected bit, direct ratio times the direct diode's input less
       return ratio times the return diode's, plus a residue, the sign
       swapping the diodes' inputs, settling as a second-order low-pass
   * - summer
     - summer
     - V_zero + V_os + R_F I A/(1 + A) inside the output limits, settling
       as a second-order low-pass
   * - converter
     - converter
     - tracks while sample is low, holds V + s0 + s1 (V - V_zero) +
       s2 (V - V_zero)^2 from the rising edge

The top module channel_model has the ports in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
   * - clk, rst_n, start
     - input
     - logic
   * - t_int[10:0], n_slots[2:0], cds
     - input
     - logic
   * - weight[9] (4 bits each), sign[9]
     - input
     - logic, unpacked arrays
   * - photocurrent_a[9]
     - input
     - real, amperes
   * - pix_rst_n, shutter, sink_en, col_en, sample, busy, slot[2:0],
       reset_read
     - output
     - logic, from the sequencer
   * - out_v, held_v, replica_v
     - output
     - real, volts
   * - memory_v[9]
     - output
     - real, volts

The parameters come at run time from a file of lines "name value unit"
named by +params=FILE. +noisy=1 adds noise and mismatch drawn from +seed=N.
A missing or unreadable parameter stops the run.

2. Characterisation
-------------------

tools/characterise.py OUT_DIR runs the decks of model/characterise one
after another at the corner that signoff names, each with the corner's
header and the netlist of the listed cells, and writes OUT_DIR/params.txt.
The drawn multiplier and summer are simulated as extracted. The decks are
given in the following table with their CPU time at typical.

.. list-table::
   :header-rows: 1

   * - Deck
     - Content
     - Parameters
     - CPU time
   * - pixel
     - nine pixels and the replica on the level shifters with their wire
       loads and the nine transconductors, a dark and an exposed frame on
       the sequencer's timing, then the reset read and reopen of a CDS
       frame (section 11.2)
     - C_PD, follower gain and curvature, dark levels, replica shift,
       storage-node return
     - 39 s (31 s without the CDS frame, section 11.2)
   * - transconductor
     - one transconductor into a multiplier at weight zero, x ramped up
       and back down
     - R_S, tail and its slope, pair slope U, keep-alive, offset
     - 14 s
   * - multiplier
     - DC steps on each side at each bit and sign, the SUM load at 1 MHz,
       a step of the tails
     - ratios and residues, SUM capacitance, settling
     - 11 s
   * - summer
     - DC sweeps from zero to both limits, a 40 uA step with the
       multipliers' load
     - R_F, open-loop gain, offset, limits, settling
     - 2 s
   * - converter
     - seven summers at seven output levels, each into the converter
     - hold step, slope and curvature
     - 5 s
   * - noise
     - .noise of one input path at weight 0 and 8, AC probes of the
       storage and hold nodes
     - summer and transconductor noise, storage and hold capacitance
     - 4 s
   * - mismatch, mismatch_multiplier
     - eight transconductors and summers, then eight multipliers, under
       the kit's mismatch sections, seed 1
     - offset and gain sigmas, ratio sigma of each bit
     - 22 s

The whole characterisation took 113 s of CPU at typical, measured on the
run folder's file times with three runs on the machine. The two mismatch
decks were one at first, and its operating point at slow_cold was still in
gmin stepping after four minutes, while either half alone converged (2.5 s
and 70 s).

The transconductor's source nodes carry about 0.2 pF, and on a one-way ramp
their charging current read as a 34 nA offset, which is 3.4 mV on the
lowpass. The ramp therefore runs up and back down, and the two branches are
averaged. The converter's hold step was first taken with an ideal source
behind 100 Ohm and came out at -3.5 mV at 1.2 V, against -2.2 mV that the
kernel deck shows between the held value just before and after each
strobe. With the summer driving it, the deck gives -2.3 mV. The summer's DC
sweeps start from zero and move out to each limit, because a sweep that
started saturated hit singular matrices at slow_cold.

3. Agreement
------------

The model's kernel RMS error is compared with the transistors' at each
corner, window by window (`model_kernel.py PARAMS SCHEDULE --reference
windows.csv`), against the figures of the kernel bench in the local CI run
of commit edb7cbf (build/reference_kernel). The specification holds the
largest difference over the four kernels within 0.5 % of full scale. The
steps and what each bought are given in the following table, in percent of
full scale.

.. list-table::
   :header-rows: 1

   * - Step
     - typ
     - slow_cold
     - fast_hot
   * - first cut, one-way transconductor ramp, hold step from an ideal source
     - 0.26 (Roberts)
     - not run (summer sweep)
     - 0.21 (Roberts)
   * - transconductor ramp up and down (typ parameters patched by hand)
     - 0.26 (Roberts), lowpass 0.15 to 0.06
     -
     -
   * - hold step with the summer driving the converter
     - 0.14 (Roberts)
     - 0.09 (lowpass)
     - 0.15 (Roberts)

Every run above is `signoff sim` of a scratch copy of signoff/conv.toml with
one command bench that runs the characterisation and then the model. The
model's own RMS errors of the last row are given in the following table
with the transistors' in brackets, in percent of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Roberts
     - Sobel
     - Laplace
     - Lowpass
   * - typ
     - 0.54 (0.40)
     - 0.35 (0.38)
     - 0.52 (0.50)
     - 0.27 (0.30)
   * - slow_cold
     - 0.80 (0.76)
     - 0.39 (0.40)
     - 0.57 (0.58)
     - 1.85 (1.94)
   * - fast_hot
     - 1.62 (1.47)
     - 1.24 (1.22)
     - 1.71 (1.58)
     - 3.24 (3.12)

Window by window, the model follows the gain drift of the 2/gm share at
both corners to within 0.5 % of the output. What remains is an offset of
about -1.2 mV at typical and -2.8 mV at fast_hot on the Roberts kernel,
which runs in the first slot of every frame, and up to 8 mV on the window
with the saturated pixel (x near 0.8 V), where the pair compresses less on
transistors than in the model. The first of these belongs to the slot and
not to the kernel (section 7).

With noise and mismatch (seed 1) the model's errors are 0.28 to 0.44 % at
typical, 0.49 to 2.19 % at slow_cold and 1.27 to 3.25 % at fast_hot. The
stretch row model_error_noisy (1.5 %) is met with this seed, the one that
the kernel bench uses, at typical only, because the lowpass carries the
transistors' own gain drift at the corners. Over 100 seeds it is missed at
typical too (section 6).

4. Model check and its fault
----------------------------

tools/model_check.py characterises the multiplier alone at typical, gives
every other block its ideal transfer (R_eff four times R_F, a unity
follower, no offsets or hold step), and runs the model on a dark frame and
one window with every pixel at half of full swing. It prints the lowpass
output's error against the exact kernel in percent of that output
(gain_error_pct). The centre weight 4 of the lowpass runs on the 4-unit
copies, so a copy drawn as 3 units takes 1/16 of the output. The figures
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Netlist
     - gain_error_pct
     - CPU time
   * - drawn multiplier, extracted
     - -0.25
     - 26 s
   * - tests/faults/multiplier_copy_short.patch applied, redrawn and extracted
     - -6.48
     - 26 s

The nominal figure is the common-mode current times the difference of the
direct and return ratios of the lowpass's bits. The patched layout script
passes DRC and LVS against the patched schematic
(`signoff run signoff/multiplier.toml --only drc,lvs` in a patched copy).

5. Noise and mismatch
---------------------

With +noisy=1 each pixel draws the kTC of its photodiode at reset release
and of its storage node at the shutter's fall, the replica the kTC of nine
storage units, each transconductor its input-referred noise once a slot,
and the converter its hold kTC and the summer's output noise at each
strobe. Every transconductor draws an input offset and an R_S error once,
every multiplier bit a ratio error on each side, and the summer an
offset, from the sigmas of the mismatch deck. The noise is an estimate from
stationary .noise with the tails on, because ngspice has no periodic noise
analysis, and the mismatch sigmas come from eight samples only.

6. Records
----------

The records run the model on stimuli that the transistor benches cannot
afford: synthetic images, the transfer of one input over every weight, and
the kernel error over many noise and mismatch draws. `make records` runs
the four targets of the following table, each at typ, slow_cold and
fast_hot. Every target takes each corner's parameters from
`signoff sim signoff/conv.toml characterise --corner CORNER`, copied to
build/records/params/CORNER.txt, and writes its tables and log under
build/records.

.. list-table::
   :header-rows: 1

   * - Target
     - Stimulus
     - Tables
     - Figure
   * - records-images
     - four 16 x 16 images of tests/cases/images (disc, edge 30 degrees off vertical,
       gradient, bars of period 4), every 3 x 3 window, all four kernels
     - errors.csv, windows.csv
     - doc/model_images.png (disc at typ)
   * - records-transfer
     - input 4 alone, exposure 0 to 1.2 in steps of 0.02, every weight
       from -15 to +15, the other inputs dark at weight zero
     - transfer.csv, worst.csv
     - doc/model_transfer.png
   * - records-noise
     - the kernel bench's patch with +noisy=1 at seeds 1 to 100
     - seeds.csv, windows.csv, summary.csv, histogram.csv
     - doc/model_noise.png
   * - records-images-cds
     - the four images in the CDS mode with +noisy=1 at seed 1 (section 11.4)
     - errors.csv, windows.csv, summary.csv
     - none, the datasheet's table

The images are written by tools/make_images.py, with exposure 1.0 at full
swing as in the patch. The errors are taken as in the kernel bench, the
held output less the exact kernel of the storage-node signals, with the
RMS over the windows of an image or of a seed in percent of full scale.
Each model run holds at most 49 frames behind a dark frame of its own.
tools/model_records.py runs two model processes at a time (RECORD_JOBS).

6.1 Runs
~~~~~~~~

The runs of 2026-12-21 are given in the following table. CPU times are
user time of the whole command on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Command
     - CPU time
     - Wall time
     - Result
   * - `signoff sim signoff/conv.toml characterise --corner typ --out build/records/params/typ`
     - 148 s
     - 151 s
     - params.txt
   * - same, `--corner slow_cold`
     - 263 s
     - 265 s
     - params.txt
   * - same, `--corner fast_hot`
     - 130 s
     - 132 s
     - failed in mismatch.sp (section 6.5)
   * - scratch copy of signoff/conv.toml, characterise with
       `--blocks pixel,transconductor,multiplier,summer,converter,noise`,
       `--corner fast_hot`
     - 128 s
     - 130 s
     - params.txt without mismatch sigmas, used for fast_hot
   * - `make records-images`
     - 628 s
     - 328 s
     - passed, three corners
   * - `make records-transfer`
     - 402 s
     - 209 s
     - passed, three corners
   * - `make records-noise RECORD_CORNERS="typ slow_cold"`
     - 781 s
     - 403 s
     - passed, fast_hot not run
   * - `make records` after the fix of section 6.5, all three corners
     - not measured
     - 27 min
     - passed; the images and the transfer redrew identical PNGs, and
       the noise record added fast_hot

6.2 Test images
~~~~~~~~~~~~~~~

The RMS errors on the test images are given in the following table, in
percent of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Image
     - Roberts
     - Sobel
     - Laplace
     - Lowpass
   * - typ
     - disc
     - 0.44
     - 0.36
     - 0.43
     - 0.34
   * - typ
     - edge
     - 0.48
     - 0.33
     - 0.43
     - 0.40
   * - typ
     - gradient
     - 0.46
     - 0.33
     - 0.43
     - 0.43
   * - typ
     - bars
     - 0.47
     - 0.41
     - 0.45
     - 0.28
   * - slow_cold
     - disc
     - 0.51
     - 0.32
     - 0.34
     - 1.59
   * - slow_cold
     - edge
     - 0.54
     - 0.22
     - 0.31
     - 1.85
   * - slow_cold
     - gradient
     - 0.38
     - 0.16
     - 0.28
     - 1.63
   * - slow_cold
     - bars
     - 0.93
     - 0.71
     - 0.56
     - 1.56
   * - fast_hot
     - disc
     - 0.98
     - 0.82
     - 0.95
     - 2.31
   * - fast_hot
     - edge
     - 0.84
     - 0.92
     - 0.93
     - 2.62
   * - fast_hot
     - gradient
     - 0.83
     - 0.84
     - 0.92
     - 2.07
   * - fast_hot
     - bars
     - 1.25
     - 1.00
     - 1.07
     - 2.44

Every figure is within the specification's 3 % at typical and 4 % at the
corners. The worst single window is -8.0 mV at typical (Roberts on the
edge), +27.1 mV at slow_cold and -37.4 mV at fast_hot (both lowpass on the
gradient). The lowpass, whose weights add up to 16, carries most of the
gain error that the transfer below shows at the corners, as on the patch in
section 3.

6.3 Transfer of one input
~~~~~~~~~~~~~~~~~~~~~~~~~

The signal x reaches 0.65 V at typ, 0.59 V at slow_cold and 0.71 V at
fast_hot for exposure 1.2. The largest error over the 0.5 V signal range,
output less w x / 8, is given in the following table for a few weights, in
millivolts, with every weight in worst.csv.

.. list-table::
   :header-rows: 1

   * - Weight
     - typ
     - slow_cold
     - fast_hot
   * - -15
     - -13.8
     - -32.3
     - -11.9
   * - -8
     - -8.7
     - -18.1
     - -9.0
   * - -1
     - -3.4
     - -3.6
     - -6.3
   * - 0
     - -2.6
     - -1.5
     - -6.1
   * - +1
     - -2.6
     - -1.5
     - -7.1
   * - +8
     - -2.6
     - +14.2
     - -15.9
   * - +15
     - +7.2
     - +28.4
     - -23.8

The gain fitted for x up to 0.3 V is 1.4 % high at typ, 3.5 % high at
slow_cold and 1.5 % low at fast_hot. At typ the pair's compression bends
the gain back at large x, so the error of weight +15 peaks near 0.45 V at
about 10 mV from its value at x = 0. At fast_hot the compression adds to
the low gain above about 0.4 V. The errors at x = 0 are offsets of -2.6 to
-5.7 mV at typ, -1.5 to -3.4 mV at slow_cold and -5.8 to -11.9 mV at
fast_hot, the largest on the negative weights. Past the signal range
weight -15 reaches the summer's lower limit at typ and fast_hot.

6.4 Noise and mismatch
~~~~~~~~~~~~~~~~~~~~~~

The spread of the window errors over seeds 1 to 100 is given in the
following table. Mean and sigma are taken over every window of every seed
(1600 per kernel), in millivolts, and the RMS figures over the 16 windows
of a seed, in percent of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kernel
     - Mean
     - Sigma
     - Mean RMS
     - Largest RMS (seed)
   * - typ
     - Roberts
     - -2.87
     - 7.92
     - 0.77
     - 1.81 (20)
   * - typ
     - Sobel
     - -3.12
     - 3.48
     - 0.41
     - 1.25 (28)
   * - typ
     - Laplace
     - -3.42
     - 7.09
     - 0.73
     - 1.56 (30)
   * - typ
     - Lowpass
     - +2.56
     - 5.59
     - 0.55
     - 1.36 (96)
   * - slow_cold
     - Roberts
     - -3.51
     - 10.11
     - 1.01
     - 2.14 (20)
   * - slow_cold
     - Sobel
     - -0.32
     - 5.40
     - 0.52
     - 1.15 (28)
   * - slow_cold
     - Laplace
     - -2.38
     - 8.33
     - 0.82
     - 1.67 (24)
   * - slow_cold
     - Lowpass
     - +18.32
     - 8.89
     - 1.97
     - 3.13 (96)
   * - fast_hot
     - Roberts
     - -3.92
     - 16.64
     - 1.70
     - 2.23 (20)
   * - fast_hot
     - Sobel
     - -10.52
     - 6.86
     - 1.24
     - 1.95 (28)
   * - fast_hot
     - Laplace
     - -7.18
     - 16.35
     - 1.78
     - 2.30 (30)
   * - fast_hot
     - Lowpass
     - -29.76
     - 11.49
     - 3.16
     - 4.11 (5)

At seed 1 the slow_cold figures are those of section 3 (0.49 to 2.19 %),
while the typical lowpass gives 0.54 % against the 0.44 % given there.
The stretch row model_error_noisy (1.5 %) is exceeded by at least one
kernel at 7 of the 100 seeds at typical, at 83 at slow_cold and at every
seed at fast_hot, mostly by Roberts and Laplace at typical and by the
lowpass at the corners, which carries the gain drift of the 2/gm share.

6.5 Failures
~~~~~~~~~~~~

The first run of the characterise bench at fast_hot stopped in
mismatch.sp. ngspice warned of a singular matrix at node sm1 (the second
summer's input) and then completed dynamic gmin stepping and printed all
eight samples, but tools/characterise.py fails any deck whose log holds
"singular matrix". The summers' inputs carry no current at DC, so the deck
now sets them and the summers' outputs to 1.2 V with .nodeset. The warning
is gone at fast_hot, and the samples at typ and slow_cold are unchanged to
the printed digits. The first image and transfer records at fast_hot used
a scratch run without the mismatch decks, which the noise-free model does
not read, and the rerun after the fix redrew identical image and transfer
PNGs.

7. Offset of the first slot
---------------------------

The kernel deck was run a second time at typical with the slots in the
order Sobel, Laplace, lowpass, Roberts in place of Roberts, Sobel, Laplace,
lowpass, from a scratch copy of the stimulus and the deck (KLU, drawn blocks
extracted, 2026-12-21), and the model was run on the same schedule with the
parameters of the typical characterisation. The model's windows do not
depend on the order. On the transistors, each kernel's held output moved
with its slot, as the following table gives as the median over the 16
windows.

.. list-table::
   :header-rows: 1

   * - Kernel
     - Slot, then slot
     - Held output shift (mV)
     - Model less transistors (mV), first order
     - Model less transistors (mV), second order
   * - Roberts
     - 1, then 4
     - -2.55
     - -1.19
     - +1.36
   * - Sobel
     - 2, then 1
     - +1.44
     - +0.46
     - -0.99
   * - Laplace
     - 3, then 2
     - +0.09
     - +0.41
     - +0.27
   * - lowpass
     - 4, then 3
     - +0.06
     - -0.53
     - -0.64

The first slot of a frame reads about 0.17 mV higher per selected copy
unit than the later slots (16 units for Roberts, 8 for Sobel), whatever the
signal, and the model has no such term, so the Roberts residue of the
kernel bench is the first slot's. At fast_hot the kernel bench of the same
day read a median residue of -2.82 mV on Roberts against +0.86, +0.15 and
-0.99 mV on the other three, with Roberts again in the first slot. The first slot is the only one whose
coefficients did not change just before its column enable, because they
were set at the end of the previous frame and held through reset,
integration and the freeze. Every later slot follows a coefficient change
half a clock before the end of the previous slot, while the tails are off
and the diode nodes carry only the keep-alive current. The change is
therefore the likely source, through the charge that the switched copy
selects inject into the diode nodes while those recover slowly at low
current. The model is unchanged. A kick at each coefficient change, scaled
by the switched units and decaying with the diode node's keep-alive time
constant, would have to be characterised from a deck that changes the
coefficients with the tails off, which does not exist yet.

8. Characterisation from a supply ramp
--------------------------------------

At ss, -40 C, VDDA 3.6 V (wcs resistors, VDDD 1.08 V) the pixel deck stopped
in its operating point with "Transient op failed, timestep too small"
(`signoff sim signoff/conv.toml characterise --corner slow_cold --at
vdd=3.6`, 2026-12-21). The pixel deck now starts from zero with both
supplies ramping in 100 ns, as the channel's benches do (`uic`), the lines
that start high rise with VDDD, and the first frame begins 1.5 us after the
start. The same command then ran through every deck and wrote the
parameters, in 1728 s. The other decks need their operating points (DC
sweeps, .ac and .noise) and did not fail there, so they are unchanged. Of
that time mismatch_multiplier.sp took 1595 s, against 15 to 22 s at
typical, in five rounds of dynamic gmin stepping, because its node sets
follow the supply but not the process or the temperature. The run is
therefore close to the 30 minutes that signoff gives a bench, and node sets
that also follow the corner are the next step there.

At typical the ramp moves the characterised parameters by little, as the
following table gives for those that moved by more than 0.01 %, from the
kernel bench's characterisation before (`signoff sim signoff/conv.toml
kernel --corner typ`) and the characterise bench after (`signoff sim
signoff/conv.toml characterise --corner typ`), both on 2026-12-21. The
other 51 parameters are unchanged to the printed digits or within 0.01 %.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From the operating point
     - From the ramp
   * - follower_curvature
     - -0.0152431 1/V
     - -0.0152249 1/V
   * - follower_fit_residue
     - 0.693 mV
     - 0.693 mV
   * - replica_shift_ratio
     - -0.00177881
     - -0.00176148
   * - transconductor_offset_sigma
     - 1.68313 mV
     - 1.68372 mV
   * - transconductor_resistance_sigma
     - 0.000824174
     - 0.000819831

The dark levels moved by 0.02 mV and the follower gain by 0.003 %. On the
same schedule and against the same transistor windows, model_kernel.py
gives the same errors for Roberts, Sobel and Laplace (0.5433, 0.3476 and
0.5246 %), 0.2730 % in place of 0.2717 % for the lowpass, and an agreement
of 0.1434 % with either file. model_check, whose multiplier deck is
unchanged, reads a gain_error_pct of -0.2518 %. The pixel deck took 84 s in
place of 53 to 63 s, because the 1.45 us of start ran at the deck's 0.5 ns
step limit, and the whole characterisation 151 s. The step limit is now the
kernel deck's 5 ns. The pixel block alone then took 45 s at typ and 60 s at
slow_cold, the pixel dark level moved by -0.006 and -0.040 mV, the follower
gain by less than 0.002 % and its curvature by 0.01 and 0.12 %. At ss,
-40 C, VDDA 3.6 V the pixel block alone ran with the 5 ns limit too, but
the whole characterise bench was not repeated there.


9. Singular matrix inside R_F at ss_cold_3v6
--------------------------------------------

With R_F drawn as an rppd part and two rsil segments, the kernel bench at
ss, -40 C, VDDA 3.6 V stopped in the characterisation's summer deck
(`signoff sim signoff/crossings/crossings.toml kernel settle --corner
ff_hot_3v0,ss_cold_3v6`, commit c358a87, 2026-12-21). ngspice reported a
singular matrix on the two nodes inside R_F, which join resistor bodies
only, in the first operating point of each DC sweep, and went on through
dynamic gmin stepping. The deck itself ran to its end, but tools/characterise.py
takes any singular matrix as a failure, so the command exited 1. The summer
deck now sets `.option rshunt=1e12`, a 1 TOhm shunt from every node that
draws 1.2 pA at the zero level, and the same deck then ran without the
warning (one ngspice run in that run's folder). The whole kernel command
then ran through at ss_cold_3v6 (commit aef7758, agreement 0.09 %), and the
CI run of commit f55f834 gave the kernel and model figures of that of
c358a87 at the three corners to 0.0001 %.

10. Singular matrix at the joints of the drawn R_S
--------------------------------------------------

The drawn transconductor's R_S is five rppd segments in series, and the
four joints between them join resistor terminals only, as the nodes inside
R_F do (section 9). With the transconductor extracted, the first operating
point of the characterisation's noise, mismatch and transconductor decks
stopped on a singular matrix at those joints (`signoff sim
signoff/conv.toml kernel --corner typ` at commit ad4c821, and
`characterise --corner slow_cold,fast_hot` at commit a5332a7, 2026-12-21),
and so did the
channel's noise and offset benches, whose operating points then fell back
on a transient start and ran past 30 minutes (noise) or stopped with a
timestep too small (offset). The three characterisation decks and the two
benches now set a shunt from every node with `.option rshunt`, as the
summer deck does.

The shunt was first 1 TOhm, as in the summer deck. With it the
characterisation ran through at the three corners, but it moved the
characterised tail current at typ from 10.899 to 10.875 uA (-0.22 %), and
in the offset bench it moved the dark lowpass by 16 mV and took the offset
sigma of the 30 samples from 9.5 to 19.0 mV with the transconductor's
schematic (`signoff sim` of offset at typ, commit d6d9411 with the
transconductor's layout key taken out, against the same with the shunt
line taken out), and to 13.5 mV with its extraction (local .ci/run of
commit d6d9411). One path that would explain it is the photodiodes, on
which 1 pA a node acts as a dark current that moves each 50 fF pixel nine
times faster than the replica's 450 fF, but that was not checked. The
characterisation decks and the noise bench now take 1000 TOhm, which moved
no characterised parameter by more than 2e-5 (relative) against the run
without a shunt and ran through at the three corners. With that shunt the
offset bench's mismatch samples did not converge, so it takes 100 TOhm,
with which every sample converged.

The transconductor deck also runs with 4 ns steps in place of 1 ns. Its
input ramps by about 0.37 mV/ns, so the points lie about 1.5 mV apart, and
the fitted R_S, tail, tail slope and pair slope moved by less than
2e-5 (relative) at typ against the 1 ns run (characterise bench, commit
a5332a7 with and without the change, 2026-12-21). The deck took 5 s in
place of 12 s (commit 33f7d03 against commit 4100026, run side by side).

11. CDS mode
------------

11.1 Design
~~~~~~~~~~~

The model's sequencer is the RTL, so the cds input and the reset_read
line come from rtl/sequencer.sv itself, and kernel_bench takes an event
named cds. The pixel keeps its photodiode drop and the reset kTC that it
draws at reset release through both reads, because the photodiode is not
reset between them, so that kTC cancels in the difference. Every shutter
fall draws the storage kTC, two draws in a CDS frame, with nine storage
units for the replica.

At the reopen the shutter opens while the pixels are out of reset, and each
storage node starts from the level that it held through the reset read's
slots. Its excess e over the follower level L then follows::

    de/dt = -min(S - |dL/dt|, e/tau)   while e > 0,
    de/dt = -e/tau                     while e < 0,

with S the slew of the sink current into the storage node and tau the
settling time constant. The node thus falls at S until linear settling is
the slower, and a node below its level settles up. The excess is zero
whenever the node tracks, so the tracking lag that the follower gain
already holds is not counted twice. The replica follows the same rule
about its own level, dark plus the picture's shift, because nine sinks
pull nine storage units. The normal mode opens the shutter only together
with the reset, so the excess stays zero there, and the two parameters are
read at the first reopen alone. model_check's ideal parameter set, which
has no return, therefore still runs, while a CDS run without the two
parameters stops.

The normal mode's held outputs did not change. The model built from commit
1e608ff and the models of commits 1277a7d and 4ad8acd were run on the
kernel bench's schedule of tests/cases/patch.txt with the typical
parameters of section 11.2, noise-free and with +noisy=1 at seed 1. The 64 held outputs of each
run were the same to the printed 1e-9 V (largest difference 0 uV), and so
were the four kernel RMS errors (0.5604, 0.3447, 0.5317 and 0.3702 %
noise-free). The model's logic bench (`make logic &&
build/logic/model/Vlogic_tb +params=build/records/params/typ.txt`) gave 0
failures in 571 checks at both commits.

11.2 Characterisation of the return
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pixel deck runs a third frame after its two, a CDS frame of one slot
with a t_int of the shortest CDS exposure plus 12 clocks, so that 14
clocks pass from the reopen to the signal read's freeze, where the deck
stops. The photocurrents flow only from the reset read's shutter fall to
the reopen. Every storage node is therefore held at its reset level
through the slot and must fall at the reopen by as much as its follower
moved meanwhile (0 to 0.87 V at typ), to a level that no longer moves. The
first two frames and their parameters are unchanged. At typ the pixel
block's seven earlier parameters agree with those of the two-frame deck
to all nine printed digits.

A first slew is the median, over the nodes that fall by 0.3 V or more, of
the fall from 80 to 30 % of the step divided by its time. The time
constant, and then both parameters by turns, are fitted by least squares
of the equation of section 11.1 against every node from 10 ns after the
reopen. The results of `make records-params` (three `signoff sim
signoff/conv.toml characterise` runs, two at a time, with
tools/characterise.py of commit 18d7406, 2026-12-21) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - storage_return_slew
     - storage_return_time_constant
     - Largest step
   * - typ
     - 4.86 V/us
     - 17.0 ns
     - 0.866 V
   * - slow_cold
     - 4.39 V/us
     - 16.6 ns
     - 0.794 V
   * - fast_hot
     - 5.36 V/us
     - 18.1 ns
     - 0.944 V

With the 2 uA of sink that the power budget gives a pixel, 4.86 V/us
corresponds to 0.41 pF on the node. The
following table compares the deck's excess with the fitted equation at
250 ns after the reopen, which is the signal read's shutter fall at the
shortest CDS t_int.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark pixel, deck
     - Dark pixel, fit
     - Largest step, deck
     - Largest step, fit
   * - typ
     - -0.4 mV
     - 0.0 mV
     - -1.3 mV
     - +0.6 mV
   * - slow_cold
     - -0.4 mV
     - 0.0 mV
     - -0.9 mV
     - +0.7 mV
   * - fast_hot
     - -0.5 mV
     - 0.0 mV
     - -2.0 mV
     - +0.8 mV

The pixel deck took 39.1 s of user time at typ in place of 30.8 s for
the two frames alone, both run by hand one after the other from copies of
the characterise bench's typ folder. The kernel command characterises
every block, so it grows by about 8 s a corner. No lever takes that back
yet.

11.3 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model leaves out the following effects that the pixel deck shows at
the reopen.

* When the tails turn off at the end of the reset read's last slot, one
  clock before the reopen, every held node falls, pixels and replica alike
  (the dark pixel by 42 mV at typ, 34 mV at slow_cold and 56 mV at
  fast_hot), while the model holds them.
* The dark pixel recovers from that fall more slowly than the single time
  constant gives (-3.0 mV at 100 ns and -0.4 mV at 250 ns after the reopen
  at typ, against 0.0 mV from the fit). The replica moves alike, so the
  transconductors see the difference of the two.
* Signal-dependent injection is modelled only as in the normal mode,
  through the replica's shift with the picture's mean drop.

The kernel error takes the storage nodes themselves at the two shutter
falls as its signals. A return that is not complete at the signal read's
shutter fall therefore shows as a smaller signal, not as an error, and
only the replica's return and shift reach the error directly.

At the signal read's shutter fall of the shortest CDS frame with four
slots, the model's full-white storage node is within 2.7, 3.7 and 6.8 uV of
the level that an instant return gives at slow_cold, typ and fast_hot, and
one at exposure 1.3 within 20, 25 and 42 uV (one frame of two windows on
each corner's parameters, against the same parameters with a slew of
1e12 V/s, noise-free).

11.4 Records
~~~~~~~~~~~~

`make records-images-cds` runs the four test images in the CDS mode at
the three corners, with +noisy=1 at seed 1 in every model run of 49
frames, so that every run carries the same mismatch. Each frame uses t_int
code 0, the shortest CDS exposure for its four slots (44 clocks, a frame of
113 clocks), and exposure 1.0 is the full-swing charge between the two
shutter falls (1.3 us). Every slot's CDS result is the held output of the
signal read less that of the reset read, and its error is that less the
exact kernel of the storage nodes at the two shutter falls, in percent of
1.0 V. The reads are paired by the reset_read column that
`+reset_read=1` adds to the model's table (kernel_error.cds_reads), which
fails on a missing strobe, a read out of order or a strobe whose
reset_read is not that of its read. The same target runs the images in the
normal mode beside them, with the same seed, so that the two modes carry
the same mismatch.

The run of `make records-images-cds` at commit b63de79 (2026-12-22, on the
parameters of section 11.2) took 728 s of wall time and 1428 s of user
time on two processes, and a first run with the CDS mode alone gave the
same CDS figures. The RMS errors over the 784 windows of the four images
are given in the following table, in percent of full scale.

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
     - 0.19
     - 0.28
     - 0.35
     - 0.39
     - 0.27
     - 0.74
   * - Sobel
     - 0.21
     - 0.51
     - 0.31
     - 0.43
     - 0.25
     - 0.95
   * - Laplace
     - 0.14
     - 0.35
     - 0.20
     - 0.23
     - 0.21
     - 0.91
   * - lowpass
     - 0.73
     - 0.65
     - 1.24
     - 1.20
     - 0.75
     - 0.97

A line fitted to each kernel's errors against its exact outputs splits
them as the following table gives for the lowpass and Laplace, the line's
slope being the gain error and its value at zero the offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kernel
     - Gain error, CDS
     - Gain error, normal
     - Offset, CDS
     - Offset, normal
     - Residue sigma, CDS
     - Residue sigma, normal
   * - typ
     - Laplace
     - +0.80 %
     - +1.31 %
     - +0.59 mV
     - -3.11 mV
     - 1.06 mV
     - 0.88 mV
   * - typ
     - lowpass
     - +0.85 %
     - +1.34 %
     - +2.11 mV
     - -2.13 mV
     - 1.78 mV
     - 1.21 mV
   * - slow_cold
     - lowpass
     - +2.03 %
     - +2.34 %
     - +1.31 mV
     - -1.21 mV
     - 1.31 mV
     - 0.96 mV
   * - fast_hot
     - Laplace
     - -1.51 %
     - -0.64 %
     - +0.66 mV
     - -9.00 mV
     - 1.26 mV
     - 1.05 mV
   * - fast_hot
     - lowpass
     - -1.52 %
     - -0.71 %
     - +4.04 mV
     - -5.11 mV
     - 2.91 mV
     - 1.88 mV

The CDS mode removes the offsets of the normal mode (up to -9.4 mV on
Sobel at fast_hot), but not the gain error, and its residue is 1.1 to 1.6
times that of the normal mode, as two conversions give. What offset
remains comes from the replica, whose shift with the picture's mean drop
changes between the reads and counts with the weights' sum, most on the
lowpass. The gain error is 0.3 to 0.9 % lower than the normal mode's for every
kernel at every corner. A likely cause, not checked, is that the reset
read holds 8 of the 52 clocks of exposure, because the photodiode
integrates through its freeze, so every window reads the difference of
two points of the pair's compressive transfer instead of one point against
zero. The lowpass, whose error is mostly
gain, is therefore no better in the CDS mode at typ and slow_cold. At
seed 1 every kernel stays within the stretch row's 1.5 % at every corner
in the CDS mode.

11.5 Failures
~~~~~~~~~~~~~

The first CDS frame of the pixel deck stopped the photocurrents at the
reset read's shutter fall. Every storage node had then followed its
photodiode through the reset read's freeze and was frozen at the level
that it would return to, so nothing moved at the reopen, and the fit
stopped with no node that fell by 0.3 V (`signoff sim signoff/conv.toml
characterise --corner typ`, 2026-12-21). The photocurrents now flow from
the reset read's shutter fall to the reopen, as a real exposure does
between the reads, and stop there so that the level after the reopen is
fixed.

The first slew read 9.8 V/us at typ against about 4.9 V/us from the
slope of the largest node, because the crossings were taken through the
middle of each clipped waveform rather than at 80 and 30 % of the step.
The crossings are now the first points below each level. A slew taken
from crossings alone also reads low wherever the steps are not several
times S tau, so the slew and the time constant are now refined together.

The return's parameters were first read when the model starts. The ideal
parameter set of model_check has no return, so model_check would have
stopped on a missing parameter, and so would any parameter file made
before the CDS frame. They are now read at the first reopen.
