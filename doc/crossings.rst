.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

Crossings of the operating ranges
=================================

1. Crossings
------------

The sign-off corners tie process, supply and temperature together. The
crossings below are points inside the specification's ranges that no corner
reaches, and signoff/crossings/crossings.toml runs each block's shortest
testbench there. `make crossings` runs them outside CI. It also runs the
kernel and settle testbenches at ff_hot_3v0 and ss_cold_3v6, where the gain
drift and the resistor corners stack, and judges them on the
specification's kernel error and settling limits. The input_path testbench
runs there with --schematic and multiplier_probes = 1, because its margin
rows probe the multiplier's devices by name.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDDA
     - Temperature
     - rppd and cap_cmim
     - VDDD
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - 1.08 V
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - 1.32 V
   * - tt_wcs
     - tt
     - 3.3 V
     - 27 C
     - wcs
     - 1.2 V
   * - tt_bcs
     - tt
     - 3.3 V
     - 27 C
     - bcs
     - 1.2 V
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
   * - ff_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - 1.32 V

2. Results
----------

The figures below come from three `signoff sim
signoff/crossings/crossings.toml` runs on 2026-12-21, with the
multiplier's 8/3.5 um units (multiplier notes, section 6) and the
summer's load of nine such multipliers: one of the pixel, summer and level
shifter benches, one of the freeze bench, and one of input_path with
--schematic (it probes devices by name). The first two simulate the drawn
multiplier and summer extracted, with parallel fingers merged; input_path
ran on the schematics. The storage nodes of input_path sit at the dark
level of a replica pixel at the same crossing (bench notes, section 13).
The following table gives the worst figure of each bench at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - storage swing (V)
     - at least 0.5
     - 1.351
     - 1.557
     - 1.337
     - 1.590
     - 1.575
     - 1.338
   * - storage nonlinearity (%)
     - at most 2
     - 0.064
     - 0.096
     - 0.082
     - 0.105
     - 0.145
     - 0.060
   * - summer phase margin (deg)
     - at least 60
     - 90.3
     - 65.1
     - 85.0
     - 71.8
     - 76.3
     - 77.7
   * - summer nonlinearity (%)
     - at most 2
     - 0.0007
     - 0.0027
     - 0.0010
     - 0.0017
     - 0.0013
     - 0.0015
   * - level shifter delay (ns)
     - at most 12.5
     - 1.97
     - 2.02
     - 1.77
     - 1.73
     - 2.01
     - 1.78
   * - dark level of the replica (V)
     - none
     - 2.343
     - 1.995
     - 2.158
     - 2.158
     - 1.830
     - 2.509
   * - gain error of one input path, worst of w = +15, -15, +8, -8, +1 (%)
     - none
     - +3.25
     - -3.32
     - +1.71
     - -0.52
     - +1.06
     - -0.55
   * - settling of one input path, worst weight (ns)
     - none
     - 107.7
     - 142.9
     - 125.2
     - 122.2
     - 111.1
     - 142.4
   * - tail margin (V)
     - at least 0
     - 0.295
     - 0.285
     - 0.282
     - 0.279
     - 0.207
     - 0.372
   * - copy margin (V)
     - at least 0.2
     - 0.327
     - 0.174
     - 0.307
     - 0.206
     - 0.217
     - 0.287
   * - return mirror margin (V)
     - at least 0
     - 0.199
     - 0.042
     - 0.167
     - 0.087
     - 0.113
     - 0.131
   * - vbt spike at column enable (mV)
     - none
     - 16.5
     - 18.1
     - 16.1
     - 18.3
     - 12.8
     - 21.5
   * - freeze replica shift (mV)
     - within 3
     - -0.08
     - -0.21
     - -0.09
     - -0.21
     - -0.16
     - -0.11
   * - freeze lowpass error (%)
     - within 4
     - +3.48
     - -3.99
     - +1.82
     - -1.19
     - +0.72
     - -0.46

The input_path figures above predate the rsil section of R_F. With the
section (commit 28fc63d, `signoff sim signoff/crossings/crossings.toml
input_path --schematic --at multiplier_probes=1`, 2026-12-21) the worst gain
errors are given in the following table, and the copy and return-mirror
margins are unchanged to 1 mV (Gain drift of the 2/gm share, design notes,
section 7). The kernel and settle testbenches were not run at the crossings
with the section.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - gain error of one input path, worst weight (%)
     - +1.54
     - -1.79
     - +1.75
     - -1.13
     - -1.19
     - +1.95

3. Failures at the crossings
----------------------------

3.1 input_path stopped at ss_cold_3v6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run of `make crossings` the input_path bench stopped in its
operating point at ss, -40 C and VDDA 3.6 V with a timestep too small. The
bench picked the storage nodes' dark level from the supply alone, 2.6 V at
3.6 V, the level at fast and hot, while the replica sits at 2.34 V there,
and the pair's sources were pushed against VDDA. The bench now takes the
level from a replica pixel at the same corner (bench notes, section 13),
and runs at every crossing; the margins there are in the table above.

3.2 Copy margin at ff_hot_3v0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and VDDA 3.0 V the copies keep 0.174 V above VDS,sat, against
the 0.2 V of the headroom budget in section 4 of Architecture of the 3x3
convolution channel (0.194 V with the 8/2.5 um units; 0.182 V at the
fast_hot corner). The copies stay saturated, and the return mirror keeps
0.042 V there, the least of any point. Raising vcasn would give the copies
more and take the same from the diode cascodes. The case stays in
signoff/pending.

3.3 Freeze lowpass error at ff_hot_3v0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The freeze bench's lowpass error reads -3.99 % at ff, 125 C and VDDA 3.0 V,
inside the project row's 4 % by 0.01 %. The replica's shift there is
-0.21 mV, so the figure is almost all the path's gain drift, which reads
-3.32 % in input_path at the same crossing (finding 10 of the review of the
first cut; pending as gm_drift_margin).
