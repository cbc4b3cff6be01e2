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
testbench there. `make crossings` runs them outside CI.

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

The figures below come from the two `signoff sim
signoff/crossings/crossings.toml` calls of `make crossings` on 2026-12-21,
at commit 6c8037a with the gated tails of the working tree. The pixel,
summer and level shifter ran with the summer's extracted layout (Magic's
netlist) and the other blocks as schematics. input_path probes devices by
name and ran on the schematics. The freeze testbench was not run at the
crossings (listed in signoff/pending). The following table gives the worst
figure of each testbench at each crossing.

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
     - 94.1
     - 67.7
     - 88.6
     - 74.8
     - 79.4
     - 81.0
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
   * - gain error of one input path, w = +15 (%)
     - none
     - not run
     - -3.17
     - +1.81
     - -0.39
     - +1.07
     - -0.47
   * - tail margin (V)
     - at least 0
     - not run
     - 0.674
     - 0.141
     - 0.139
     - 0.434
     - 0.282
   * - copy margin (V)
     - at least 0.2
     - not run
     - **0.194**
     - 0.327
     - 0.227
     - 0.236
     - 0.308
   * - return mirror margin (V)
     - at least 0
     - not run
     - 0.044
     - 0.168
     - 0.089
     - 0.112
     - 0.134
   * - vbt spike at column enable (mV)
     - none
     - not run
     - 18.1
     - 16.1
     - 18.3
     - 12.8
     - 21.5

3. Failures at the crossings
----------------------------

3.1 input_path stops at ss_cold_3v6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and VDDA 3.6 V the input_path testbench stops in its
operating point with a timestep too small, so nothing of one input path is
measured there. The cause is not found yet. The case stays in
signoff/pending.

3.2 Copy margin at ff_hot_3v0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and VDDA 3.0 V the copies keep 0.194 V above VDS,sat, against
the 0.2 V of the headroom budget in section 4 of Architecture of the 3x3
convolution channel. The copies stay saturated, and the return mirror
keeps 0.044 V there, the least of any point. The case stays in
signoff/pending.
