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
runs there with --schematic and device_probes = 1, because its margin
rows probe the transconductor's and the multiplier's devices by name.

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

The figures below come from `signoff sim signoff/crossings/crossings.toml`
runs of commit c358a87 on 2026-12-21, with R_F's rsil section and the
summer's gate pin, run as `make crossings` runs them: one of the pixel,
summer, level shifter and freeze benches, and one of input_path with
--schematic and multiplier_probes = 1 (the parameter's name before it
became device_probes, when only the multiplier's devices were probed). The first simulates the drawn multiplier and summer extracted, with
parallel fingers merged, and input_path ran on the schematics. The storage
nodes of input_path sit at the dark level of a replica pixel at the same
crossing (bench notes, section 13). The following table gives the worst
figure of each bench at each crossing.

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
   * - summer phase margin, loop broken at the gate pin (deg)
     - at least 60
     - 102.8
     - 73.1
     - 97.2
     - 79.6
     - 82.9
     - 90.3
   * - summer nonlinearity (%)
     - at most 2
     - 0.0007
     - 0.0023
     - 0.0009
     - 0.0015
     - 0.0013
     - 0.0012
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
     - goal within 1.5
     - +1.53
     - -1.77
     - +1.73
     - -1.12
     - -1.17
     - +1.93
   * - settling of one input path, worst weight (ns)
     - none
     - 173.6
     - 142.8
     - 173.0
     - 166.2
     - 148.2
     - 142.3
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
     - 0.288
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
     - goal within 2
     - +2.10
     - -1.69
     - +2.28
     - -1.44
     - -1.50
     - +2.34

Before the rsil section the gain error of one input path read +3.25 % at
ss_cold_3v6 and -3.32 % at ff_hot_3v0, and the freeze lowpass error +3.48 %
and -3.99 % (the runs that this document gave before the section, on the
same day). The section brings the hot, low-supply
crossing within both goals. At the wcs crossings the path and the freeze
lowpass stay 0.2 to 0.4 % outside them, because the rsil section follows
temperature but the rppd and rsil corners still move R_F against R_S
(Gain drift of the 2/gm share, design notes). This is listed in
signoff/pending as gm_drift_margin.

2.1 Kernel and settle benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kernel and settle benches run at the two crossings where the gain
drift and the resistor corners stack, because the kernel command takes
about half an hour a crossing. The following table gives their figures
from `signoff sim signoff/crossings/crossings.toml kernel settle --corner
ff_hot_3v0,ss_cold_3v6` of commit c358a87 (2026-12-21), with the drawn
blocks extracted. The kernel errors are RMS over the 16 windows, in percent
of full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_3v0
     - ss_cold_3v6
   * - kernel RMS error, Roberts (%)
     - at most 4
     - 1.05
     - 0.67
   * - kernel RMS error, Sobel (%)
     - at most 4
     - 0.64
     - 0.43
   * - kernel RMS error, Laplace (%)
     - at most 4
     - 1.07
     - 0.62
   * - kernel RMS error, lowpass (%)
     - at most 4
     - 1.43
     - 1.04
   * - model agreement (%)
     - at most 0.5
     - 0.14
     - 0.09
   * - settling, worst slot (ns)
     - at most 200, goal 150
     - 165.8
     - 131.3
   * - overshoot, worst slot (% of the step)
     - at most 10
     - 43.4
     - 58.7

At ss_cold_3v6 the kernel command of that run stopped in the
characterisation's summer deck (section 3.4). The ss_cold_3v6 column comes
from the same command run again at commit aef7758, which mends the deck
(`signoff sim signoff/crossings/crossings.toml kernel --corner
ss_cold_3v6`, 2026-12-21). It took 68 minutes on a machine shared with a CI
run, most of it in the characterisation's mismatch_multiplier deck, whose
node sets do not follow the corner (model notes, section 8). The settle
bench ran at both crossings. The rising full-scale step
overshoots at both, as at the sign-off corners (signoff/pending), and
settling stays within 200 ns but over the 150 ns goal at ff_hot_3v0.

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

Before the rsil section the freeze bench's lowpass error read -3.99 % at ff,
125 C and VDDA 3.0 V, inside the project row's 4 % by 0.01 %. The replica's
shift there is -0.21 mV, so the figure was almost all the path's gain drift,
which read -3.32 % in input_path at the same crossing (finding 10 of the
review of the first cut). With the rsil section it reads -1.69 % there, and the largest figure,
+2.34 %, moves to ff_wcs.

3.4 Characterisation stopped at ss_cold_3v6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R_F drawn as an rppd part and two rsil segments, the summer deck of
the characterisation reported a singular matrix on the two nodes inside
R_F at ss_cold_3v6, and the kernel command exited 1. The deck now shunts
every node with 1 TOhm (model notes, section 9).
