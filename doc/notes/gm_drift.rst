.. ---------------------------------------------------------------------------
.. gm_drift.rst  study of the larger signal ratio
.. ---------------------------------------------------------------------------

Gain drift of the 2/gm share
============================

1. The drift
------------

R_S and R_F are both rppd, so their sheet resistance and temperature
coefficient cancel in the gain, but the pairs' 2/gm share of R_eff does not.
One input path's gain is 2.85 % high at slow_cold and 3.18 % low at
fast_hot, and 3.63 % low at ff, 125 C with VDDA at 3.0 V (input_path bench
on the schematic). The kernel RMS error of the lowpass reaches 3.14 % at
fast_hot against the specification's 4 %.

2. The larger signal ratio
--------------------------

Section 4 of Architecture of the 3x3 convolution channel names the lever: a
signal ratio of 0.25, with 20 uA tails, R_eff kept at 100 kOhm, a unit copy
of 1/8 of the diode, R_F of 50 kOhm and larger copies and return mirror. It
was built in scratch copies of the schematics and run on the whole channel
at the corners on 2026-12-20, one `signoff sim` run a figure. Four variants
were tried in turn. A has copies and return mirror at twice the area, B at
four times, A2 is A with C_F at 0.24 pF in place of 0.16 pF, and A3 is A2
with the vbt leg doubled to 8 uA. The following table gives the figures
against the committed schematic, with the specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Committed
     - A3
     - Others
   * - input_path gain error, slow_cold
     - +2.85 %
     - +1.48 %
     - B +1.46 %
   * - input_path gain error, fast_hot
     - -3.18 %
     - -1.52 %
     - B -1.56 %
   * - input_path gain error, ff, 125 C, 3.0 V
     - -3.63 %
     - -1.95 %
     - B -1.98 %
   * - settling at fast_hot (200 ns)
     - 107.4 ns
     - 171.5 ns
     - A 365 ns, A2 367 ns, B 307 ns
   * - offset sigma, 30 samples at typ (12 mV)
     - 10.14 mV
     - 14.52 mV
     - B not run
   * - power at typ (4 mW)
     - 1.91 mW
     - 2.56 mW
     - A and B 2.53 mW
   * - noise at 125 C (2 mV)
     - 1.11 mV
     - 1.59 mV
     -
   * - kernel RMS error at fast_hot, lowpass
     - 3.14 %
     - 2.30 %
     -

The drift halves as expected, but with this multiplier the lever costs a row
either way. At twice the area the offset rises by a factor of 1.43, which
shows that nearly all of it sits in the copy, return-mirror and tail shares
that grow with the ratio, and A3 misses the offset row. At four times the
area the diode node alone needs 161 to 165 ns, and B misses the settling
row. Steps back to zero settle in 142 to 161 ns in every variant, because
the larger return mirror releases about twice as slowly and R_F doubles the
voltage error. A2 also showed that wider tails need the vbt leg to grow in
proportion.

3. Decision
-----------

The signal ratio stays at 0.5. The drift is carried by the kernel_error row
at the corners, which it meets on the schematic and the extracted layout
(datasheet, section 5). A hand estimate puts three times the area near
11.7 mV of offset and a settling time between A's and B's, with no margin
on either, so it was not simulated. Cutting the drift needs a multiplier
whose copy mismatch does not grow with the ratio, and it stays an open item
in signoff/pending.
