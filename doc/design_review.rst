.. ---------------------------------------------------------------------------
.. design_review.rst  review findings against the channel architecture
.. ---------------------------------------------------------------------------

Design review of the channel architecture
=========================================

1. Findings
-----------

Architecture of the 3x3 convolution channel was reviewed before design work
by reviewers who had taken no part in it and who worked concrete cases by
hand from the kit's model files. A second reading of that document and the
specification added the cases of section 2. Each finding is listed below with its failing case, severity, the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Releasing a pixel's reset injects about 1 fC into a 15 to 21 fF
       photodiode and lifts its storage node by 30 to 40 mV, while the
       replica stays at reset. The lowpass then reads about 1.13 V in a dark
       frame, and kernels whose weights sum to zero hide it.
     - high
     - Half-size reset dummy clocked in antiphase, 50 fF bench photodiode.
       The kernel reference takes each signal from its own pixel's dark
       level, so any remaining step counts as error.
     - kernel bench (dark frame, lowpass windows) at every corner; lowpass
       zero level printed by the offset bench; reset_step_mv of the pixel
       bench
   * - 2
     - Turning the transconductor tails on moves the floating storage nodes
       by signal-dependent amounts (4 to 22 % of full scale on a full-white
       lowpass window).
     - high
     - Freeze: column enable rises two clocks before the shutter falls and
       stays high through its falling edge, so every floating node is
       frozen with the slot currents flowing. References are taken at the
       shutter's falling edge.
     - kernel bench at every corner, with a full-white window and a
       saturated pixel in the patch
   * - 3
     - At a constant 10 uA the gm share of R_eff grows from 9.1 to 11.8 kOhm
       between 27 and 125 C, so the gain falls 3.6 % at fast_hot and rises
       2.6 % at slow_cold.
     - medium
     - Budgeted at the corners. Lever kept in reserve: a signal ratio of
       0.25 with 20 uA tails.
     - kernel_error at slow_cold and fast_hot with the full-white lowpass
       window
   * - 4
     - An NMOS converter switch cuts off above about 1.9 V at slow_cold, so
       settling and phase margin would be judged unloaded.
     - high
     - Converter model: the channel's own level shifter on sample, an hv
       transmission gate and a 1 pF cap_cmim that holds from the rising
       edge of sample.
     - kernel and settle benches at slow_cold, summer bench loads
   * - 5
     - The level shifter is never run at ss, -40 C, 1.08 V logic with VDDA
       at 3.6 V, where its keepers are strongest.
     - medium
     - Row level_shift_delay_3v6 runs the level shifter bench with VDDA at
       3.6 V at every corner.
     - level_shifter bench under level_shift_delay_3v6
   * - 6
     - With bit switches in the drains, the diode node carries all 19 units
       (about 1.15 pF) and the weak side settles with a time constant near
       80 ns, 3.4 % short at fast_hot.
     - high
     - Copies switched at their gates, keep-alive current in the
       transconductor, diode node as its own line of the settling budget.
     - settle bench at fast_hot with the lowpass and Roberts steps
   * - 7
     - A fault aimed at the model bench reruns a 15-minute deck at three
       corners and blows the CI time.
     - medium
     - The model fault is planted in a leaf block and caught by a short
       characterisation of the multiplier at typical.
     - model_check bench and the planted fault multiplier_copy_short
   * - 8
     - Kind analog configurations without locked limits were thought to
       fail the lock check.
     - none
     - No change. A trial run shows such a configuration passes with a
       note that its limits are its own.
     - signoff/multiplier.toml and signoff/summer.toml, each with one row
       on its own block

2. Second reading
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - A weight going from 0 to 8 (or 0 to 15) one clock before column
       enable must charge the newly selected copies' gates from the diode
       node, which the keep-alive current cannot do in time.
     - high
     - Unselected copies keep their gates parked on vpark, a bias at a
       copy's gate voltage for the nominal slot current, with their source
       switches open.
       Selecting a copy closes its source switch and moves its gate to the
       diode node, so only the small difference is drawn from the diode.
     - settle bench: steps from zero weights to the lowpass, Roberts, +15
       and -8 on one input, one clock before column enable, at every
       corner; input_path bench settling figures
   * - 2.2
     - A one-sided model agreement row passes any model whose error is
       lower than the transistors'.
     - medium
     - The model's figure is defined as the largest absolute difference
       between the model's and the transistors' kernel RMS error over the
       four kernels.
     - agreement_pct of the kernel bench at every corner
   * - 2.3
     - n_slots has two usual encodings that differ by one slot.
     - medium
     - n_slots holds the number of slots less one (0 gives one slot, 7
       gives eight).
     - kernel bench (n_slots = 3, four slots); logic bench at codes 0 and 7

3. Review of the first cut
--------------------------

The first cut of the whole channel was reviewed from its netlists, benches,
waveforms and one clean CI run, and the changes that followed were given to a
reviewer with no part in them. Findings 9 to 18 are listed below in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Column enable steered the pairs' drain currents, so the 18 tails drew
       180 uA through every exposure. Gating two tails at their drains had
       kicked vbt by 23 mV for 150 ns in the input_path bench.
     - high
     - Each tail is switched at its drain by column enable and biased from
       its transconductor's own held copy of the tail line on 3 pF, so its
       gate charge never reaches vbt. The steering switches and dump diodes
       are removed.
     - settle and kernel benches at every corner; integration_power_mw of
       the power bench; vbt figures of the input_path bench
   * - 10
     - The 2/gm share of R_eff leaves 0.86 % of margin on kernel_error at
       fast_hot (lowpass 3.14 %), and one input path's gain error reaches
       -3.61 % at ff, 125 C and 3.0 V.
     - medium
     - The larger signal ratio was built in four variants and halves the
       drift, but misses the offset row at twice the copy area and the
       settling row at four times (gain drift notes). The ratio stays at
       0.5, and the drift stays an open item.
     - kernel_error at every corner on the extracted blocks; input_path
       gain error at the corners and crossings
   * - 11
     - t_int of 8 bits in units of four clocks ends at 25.5 us, far short of
       a normal exposure.
     - medium
     - Integration time of m * 4^(e+1) clocks from an 8-bit mantissa and a
       3-bit exponent, 100 ns to 418 ms, in the pin table.
     - logic bench at the shortest and longest codes (0x001 on the model,
       0x64a and 0x7ff on the RTL); freeze bench at 0x64a (30.3 ms)
   * - 12
     - Read times and windows were typed in the decks and again in the
       stimulus generators.
     - medium
     - The generators take every phase length from the sequencer's RTL and
       write every timed source and read time.
     - tests/test_stimulus_timing.py moves the first edge and checks that
       every generated time follows
   * - 13
     - The co-simulated logic runs up to 0.15 ns ahead of a rejected analog
       step ("XSPICE time is behind vtime").
     - low
     - None needed at a 25 ns clock. Recorded so that a larger gap is
       noticed.
     - kernel bench log
   * - 14
     - With the tails gated, turning them on at the freeze pushes
       picture-dependent charge into the storage nodes, most into the
       replica's, in the 50 ns before the shutter falls.
     - high
     - The freeze lasts eight clocks. After 30 ms of integration the
       replica settles to 0.2 mV within six clocks at fast_hot and five at
       slow_cold (transconductor design notes).
     - freeze_replica_shift and freeze_lowpass_error rows of the freeze
       bench at slow_cold and fast_hot, dark against full-white frame after
       30 ms of integration
   * - 15
     - The CPU budget could not be reached with the named levers.
     - high
     - Budget of 180 CPU minutes. The breakpoint lever was timed first
       (bench notes), and the offset samples start from the typical
       operating point.
     - CPU time in each bench's header and in the CI run
   * - 16
     - A constant-gm tail bias swings the tail current 2:1 over the
       corners and leaves the return mirror without margin at fast_hot.
     - medium
     - No constant-gm cell is used. Every bias still follows IBIAS.
     - none needed
   * - 17
     - A circuit fault that patches only a drawn block's schematic changes
       nothing that is simulated.
     - medium
     - The summer's Miller fault patches ip/summer.spice and
       layout/summer.tcl alike, and its build redraws the summer and
       extracts it again.
     - [[fault]] entries of signoff/conv.toml and signoff/summer.toml
   * - 18
     - A dump path that keeps the tail current flowing does not gate the
       tails.
     - low
     - The steering switches and dump diodes are removed.
     - integration_power_mw of the power bench

4. Review of the completed specification
----------------------------------------

The completed channel was read again from its netlists, layouts, benches,
waveforms and pending list, and its kernel and settle benches were run at
the two worst crossings. The work beyond the specification was then read by
a reviewer who had no part in it. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At ff, 125 C, VDDA 3.0 V with bcs resistors one input path's gain
       is -3.32 % and the freeze bench's full-white lowpass reads -3.99 %
       against 4 %. The 2/gm share drifts about -0.025 %/K and does not
       follow the rppd corners, and the sign-off corners stack both.
     - high
     - R_F carries an rsil section that gives it the temperature
       coefficient of the 2/gm share (gm drift design notes).
     - input_path_gain at every corner, kernel_error_margin at every
       corner, `make crossings`
   * - 20
     - A full-scale step of the settle bench overshoots by about half of
       the step at fast_hot and reaches 2.89 V at ff, 125 C, 3.0 V.
     - medium
     - Not mended. The cause is a summer that slews against the 1.2 pF of
       the drawn multipliers on SUM and a return mirror that turns on about
       50 ns after the direct copies (bench notes, section 14). Each trial
       that reaches the cause needs a redrawn summer or multiplier, and the
       row stays pending with its figures and attempts.
     - settle_overshoot and settling at every corner, `make crossings`
   * - 21
     - The phase margin derived from the closed-loop response to VZERO
       reads 2 to 5 degrees high.
     - medium
     - The summer's inverting gate is a pin of its own, which the channel
       ties to SUM, and the summer bench breaks the loop there.
     - summer_phase_margin at every corner on the extracted summer, and
       the Miller fault
   * - 22
     - The summer bench's SUM load and the input_path bench's load diodes
       were typed from the multiplier.
     - low
     - The summer bench loads SUM with the multiplier cell itself, nine in
       parallel, and input_path loads its other paths with the multiplier's
       input side, written from its extracted netlist at build time.
     - summer_phase_margin and input_path_gain after any redraw of the
       multiplier
   * - 23
     - CI ran 46 minutes on 8 cores against the aim of 30, with the kernel
       command as the critical path and the configurations one after
       another.
     - medium
     - The kernel deck runs on the KLU solver (bench notes, section 15),
       and .ci/run runs the multiplier's and the summer's configurations
       beside the channel's and prints the wall and CPU time of the run.
     - CPU time in each bench's header and the wall and CPU time that
       .ci/run prints
   * - 24
     - About -1.2 mV (typ) and -2.8 mV (fast_hot) on the Roberts slot and
       up to 8 mV on the saturated pixel's window are not explained by the
       model.
     - low
     - The Roberts residue belongs to the first slot of a frame, whichever
       kernel it converts (model notes, section 7). The model is not
       changed, and the saturated pixel's window is not explained yet.
     - model_agreement at every corner
   * - 25
     - The flow's slew, capacitance and fanout violations did not count in
       logic_violations.
     - low
     - The flow report counts them.
     - logic_violations, tests of the flow report
   * - 26
     - The input_path bench referred the path current to a plain rppd of
       its own, which cannot see a change of R_F.
     - high
     - R_F is one subcircuit (feedback), which the summer and the bench
       both use.
     - input_path_gain
   * - 27
     - An rsil section cannot bring the path within +-1.0 %, because rsil
       spreads +-14 % over its corners against rppd's +-10 %.
     - medium
     - The goal for the rsil section is +-1.5 % with the section centred.
       The constant-gm tail bias was not built.
     - input_path_gain and the crossings
   * - 28
     - A dark CDS frame cannot show that the storage nodes return after the
       reset read.
     - medium
     - The freeze bench runs a lit CDS frame at the shortest CDS t_int
       with eight slots a read, and holds the kernel of each storage node
       less its follower's source at the signal read's shutter fall within
       0.2 % (+0.051 % at fast_hot with the two reopen clocks), beside the
       CDS result against the exact kernel within 4 % (datasheet,
       section 3.1). The random part of the CDS offset is estimated from
       the kTC and .noise terms of two reads.
     - freeze_cds_return and freeze_cds_error at slow_cold and fast_hot,
       cds_noise_mv of the noise bench
   * - 29
     - The CDS frame and the coefficient shifters do not fit the CPU
       budget as first planned.
     - medium
     - The offset bench's CDS frame runs at the shortest setting with one
       slot a read, the kernel command's characterisation leaves out the
       pixel deck's CDS frame, and the KLU solver in the offset, settle and
       freeze decks takes back what the CDS frames add (bench notes,
       section 18). The coefficient shifters are not built.
     - the CPU time in each bench's header and the whole run's, which
       .ci/run prints
   * - 30
     - A bare latch cannot drive the bit-3 coefficient lines in time.
     - low
     - Not built yet. The coefficient shadow register is later work.
     - none yet
   * - 31
     - The characterisation's pixel deck stopped at ss, -40 C, 3.6 V with
       "timestep too small", so the kernel bench had no model figure there.
     - medium
     - The pixel characterisation starts from a supply ramp and runs at
       the kernel deck's step limit (model notes, section 8).
     - kernel bench at ss_cold_3v6 through `make crossings`

5. Drawing the transconductor and the bias block
------------------------------------------------

The findings below were met while the transconductor and the bias block
were drawn, extracted and given their LEF abstracts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The kit's Magic extraction rules carry no n-well capacitance, so the
       pair's source-tied wells (375.6 um2 on each source), which the
       schematic's 100 fF estimate stood for, are simulated nowhere.
     - medium
     - Listed in signoff/pending with a reason that starts with "tool:".
       The wells are drawn equal on both sources, so their capacitance
       cannot unbalance the pair.
     - none in CI
   * - 33
     - The bias block's 2 uA cascode legs left vcasp 255 to 482 mV off its
       level 1.5 us after a supply ramp.
     - high
     - The vcasp and vcasn legs run 16 uA each (bias notes, section 5).
       The block now draws 81 uA, against the 30 uA that the power budget
       of the architecture gives it, within the specification's power.
     - bias_start_error in signoff/bias.toml, power
   * - 34
     - The drawn transconductor put one input path at -1.60 % at fast_hot,
       outside the project's 1.5 %, because the extraction lost the
       estimated source capacitance and added the segment contacts of R_S.
     - medium
     - R_S is 0.18 % shorter in schematic and layout alike
       (transconductor notes, section 6.5).
     - input_path_gain
   * - 35
     - signoff's lef check passed an abstract whose size was cut short of
       its layout, and one whose pins were buried under obstructions.
     - low
     - The abstract's size comes from the GDS, and tools/lef_pins.py refuses
       a pin that cannot be reached or a shape past the footprint. The size
       item stays in signoff/pending as a tool row.
     - `make lef`
   * - 36
     - The bias and input_path testbenches, the kernel deck and the
       characterisation type the supply ramp and the 1.5 us start-up time
       themselves, where every timed source should come from the stimulus
       generator.
     - low
     - Not fixed yet, and listed in signoff/pending.
     - none yet
   * - 37
     - The 1 TOhm node shunt that let the operating point converge at the
       joints of the drawn R_S took the offset bench's sigma from 9.5 to
       13.5 mV, over the specification's 12 mV, and moved the
       characterised tail current by 0.22 %.
     - high
     - The offset bench takes 100 TOhm, the noise bench and the
       characterisation 1000 TOhm (model notes, section 10).
     - offset_sigma and model_agreement
   * - 38
     - The bias testbench loaded its lines with m = 9 blocks, whose
       cap_cmim ngspice does not multiply, and started IBIAS before VDDA.
     - medium
     - Nine instances of each and IBIAS rising with VDDA. The row fails,
       listed in signoff/pending.
     - bias_start_error
