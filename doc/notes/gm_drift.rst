.. ---------------------------------------------------------------------------
.. gm_drift.rst  gain drift of the 2/gm share and its levers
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
on either, so it was not simulated. The drift is instead cut in R_F, as
section 5 describes.

4. Resistor models at temperature
---------------------------------

The deck below drives 10 to 60 uA, the range of R_F's current in the
channel, through an rppd of 1/89.2 um in series with an rsil of 1/300 um,
the two parts of the feedback cell, and then runs .noise on each part alone
at 1 MHz. It ran through `signoff sim` at typ, from a scratch configuration
that includes signoff/conv.limits.toml, on 2026-12-21 at commit 28fc63d.
The following table gives the resistances at 50 uA.

.. list-table::
   :header-rows: 1

   * - Temperature
     - rppd 1/89.2 um
     - rsil 1/300 um
   * - -40 C
     - 22771.6 Ohm
     - 1641.12 Ohm
   * - 27 C
     - 22987.0 Ohm
     - 2067.82 Ohm
   * - 125 C
     - 23450.4 Ohm
     - 2701.99 Ohm

ngspice therefore applies the kit's coefficients to both parts. rppd moves
140 ppm/K below 27 C and 206 ppm/K above, and rsil 3080 and 3129 ppm/K, so
R_F's coefficient rises by about f x 2930 ppm/K for an rsil fraction f. From
10 to 60 uA neither part moves by more than 3 ppm, so self-heating in the
rsil's thermal node plays no part. Both make thermal noise in .noise: at
1 MHz the rppd part gives 19.58 nV/sqrt(Hz), 1.006 times 4kTR, and the rsil
part 5.85 nV/sqrt(Hz), 1.000 times 4kTR. At 1 kHz the rsil part reads 1.022
times 4kTR, the flicker share of its model at 50 uA. The same deck at the
first attempt's 1/88.8 um and 1/308 um gave the same coefficients. The deck
is the following.

::

   * resistor temperature check, rppd and rsil at the feedback geometry
   .param iload = 50u
   ifb    0   s   dc {iload + 0 * vdd} ac 1
   vsense s   a   0
   xrppd  a   m   0   rppd w=1u l=89.2u
   xrsil  m   0   0   rsil w=1u l=300u
   .control
   foreach t -40 27 125
     option temp=$t
     dc ifb 10u 60u 10u
     let r_rppd = (v(a) - v(m)) / i(vsense)
     let r_rsil = v(m) / i(vsense)
     print i(vsense) r_rppd r_rsil
   end
   option temp=27
   op
   let kt = 1.380649e-23 * 300.15
   let r_rppd = (v(a) - v(m)) / i(vsense)
   let r_rsil = v(m) / i(vsense)
   set kt_value = "$&kt"
   set rppd_value = "$&r_rppd"
   set rsil_value = "$&r_rsil"
   noise v(a,m) ifb lin 1 1meg 1meg
   let rppd_noise_ratio = onoise_spectrum^2 / (4 * $kt_value * $rppd_value)
   echo "rppd_noise_ratio = $&rppd_noise_ratio"
   noise v(m) ifb lin 1 1meg 1meg
   let rsil_noise_ratio = onoise_spectrum^2 / (4 * $kt_value * $rsil_value)
   echo "rsil_noise_ratio = $&rsil_noise_ratio"
   .endc
   .end

At the resistor corners the same parts move by +-9.97 % (rppd) and
+-13.9 % (rsil) at 27 C.

5. The rsil section in R_F
--------------------------

R_F is the cell `feedback`, an rppd part in series with an rsil section,
which the summer and the input_path testbench both instantiate. The section
gives R_F the temperature coefficient of the 2/gm share and changes no other
device of the channel. The constant-gm tail bias of section 4 of
Architecture of the 3x3 convolution channel, the other lever, was not
built, for the following reasons, which rest on the margins measured here
with 10 uA tails (section 7). Its tails would swing from about 7 uA at
slow_cold to about 14 uA at fast_hot. The return mirror keeps only
0.047 V above VDS,sat at fast_hot and 0.042 V at ff_hot_3v0 at w = -15 and
full swing. VDS,sat grows with the square root of the current, by about
18 % for 40 % more, so little or none of that margin would be left. The copies already sit below the 0.2 V of
the headroom budget at the hot corners. The cell would also be self-biased,
with a start-up row of its own, and every line that the tails feed would
have to follow it. Its one advantage is that it also tracks the resistor
corners, which a temperature coefficient cannot do (section 6).

6. Centring the section
-----------------------

The testbench holds SUM at the zero level with a source, so the path
current does not depend on R_F. A run at one section length therefore gives
the gain error e at any other length from the two parts' resistances at the
same point, as (1 + e) R_F' / R_F - 1. The resistances come from a short
deck that reads both parts at each corner and crossing. Every length was
judged on the worst weight of +15, -15, +8, -8 and +1. The following table
lists the attempts, each at the three corners with
`signoff sim signoff/conv.toml input_path --schematic --corner CORNER` and
at the crossings with
`signoff sim signoff/crossings/crossings.toml input_path --schematic`, on
2026-12-21.

.. list-table::
   :header-rows: 1

   * - Attempt
     - rppd, rsil
     - Corners (worst)
     - Crossings (worst)
   * - 1, measured
     - 1/88.8 um, 1/308 um (f 8.5 %)
     - -1.53 % (fast_hot)
     - -1.92 % (ff_hot_3v0), ss_cold_3v6 not run
   * - 2, from attempt 1, corners alone
     - 1/86.1 um, 1/416 um (f 11.5 %)
     - within +-0.78 %
     - +2.99 % (ff_wcs)
   * - 2, from attempt 1, best worst case of all points
     - 1/89.4 um, 1/292 um (f 8.1 %)
     - within +-1.45 %
     - +1.86 % (ff_wcs)
   * - 3, measured, chosen
     - 1/89.2 um, 1/300 um (f 8.3 %)
     - -1.39 % (fast_hot)
     - +1.95 % (ff_wcs)

Attempt 1 ran on the testbench of commit 7d21c80 without its shunt and
probe switch, and stopped at ss_cold_3v6 (section 8). Attempt 2 took the
ss_cold_3v6 figure as slow_cold's plus 0.40 %, the difference of the two in
the first cut's crossings table. Attempt 3 is commit 28fc63d. Its length
gives up 0.1 % on the crossings against the best worst case to keep the
corner rows 0.1 % further inside 1.5 %.

No length puts every crossing inside +-1.5 %. With the chosen section the
resistor corners alone spread the path from +1.75 % (tt_wcs) to -1.13 %
(tt_bcs) at 27 C, and from +1.95 % (ff_wcs) to -1.79 % (ff_hot_3v0) at
125 C, and a temperature coefficient moves both ends of each spread
together. Reaching +-1.5 % at the crossings needs a bias that also tracks
the resistor corners.

7. Results
----------

The following table gives one input path with the chosen section (attempt
3, commit 28fc63d), each figure the lowest and highest over the five
weights, with the copy and return-mirror margins. Every figure comes from
`signoff sim ... input_path --schematic --at multiplier_probes=1` on
2026-12-21, at the three corners from signoff/conv.toml and at the
crossings from signoff/crossings/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Point
     - R_F
     - Gain error
     - Copy margin
     - Return mirror margin
   * - typ
     - 25.06 kOhm
     - +0.41 to +0.46 %
     - 0.257 V
     - 0.127 V
   * - slow_cold
     - 26.91 kOhm
     - +1.29 to +1.33 %
     - 0.315 V
     - 0.190 V
   * - fast_hot
     - 23.44 kOhm
     - -1.39 to -1.30 %
     - 0.182 V
     - 0.047 V
   * - ss_cold_3v6
     - 26.91 kOhm
     - +1.50 to +1.54 %
     - 0.327 V
     - 0.199 V
   * - ff_hot_3v0
     - 23.44 kOhm
     - -1.79 to -1.68 %
     - 0.174 V
     - 0.042 V
   * - ff_wcs
     - 28.87 kOhm
     - +1.87 to +1.95 %
     - 0.288 V
     - 0.131 V
   * - tt_wcs
     - 27.63 kOhm
     - +1.69 to +1.75 %
     - 0.307 V
     - 0.167 V
   * - tt_bcs
     - 22.48 kOhm
     - -1.13 to -1.08 %
     - 0.206 V
     - 0.087 V
   * - ss_bcs
     - 21.91 kOhm
     - -1.19 to -1.14 %
     - 0.217 V
     - 0.113 V

Every weight is within +-1.39 % at the three corners, against +2.85 % and
-3.18 % before the section, so the row input_path_gain is met. The
crossings stay outside the goal of +-1.5 % at ss_cold_3v6 and on both
sides at 125 C (ff_wcs and ff_hot_3v0), by the resistor part of section 6.
The section leaves the copy and return-mirror margins as they were, since
the testbench holds SUM at the zero level. The gains come within 0.001 % of
those computed in attempt 2, which confirms the scaling. In the channel the
section moves only R_F, so the kernel error follows the path's gain.

The kernel testbench ran with the section at fast_hot and slow_cold with
--schematic (`signoff sim signoff/conv.toml kernel --corner CORNER
--schematic`, commit 28fc63d, 2026-12-21), and its deck took 30.3 and 28.3
minutes. The following table gives the kernel RMS errors.

.. list-table::
   :header-rows: 1

   * - Kernel
     - fast_hot
     - slow_cold
   * - Roberts
     - 1.07 %
     - 0.45 %
   * - Sobel
     - 1.00 %
     - 0.26 %
   * - Laplace
     - 1.28 %
     - 0.40 %
   * - lowpass
     - 1.60 %
     - 1.05 %

Every kernel is inside the 2.0 % of the row kernel_error_margin at both
corners, and the lowpass has come down from the first cut's 3.14 % at
fast_hot and 1.70 % at slow_cold on the schematic. The fast_hot run gave a model agreement of 0.32 %, against 0.15 %
before the section, because the model's lowpass reads 1.91 %. Its cause
was not looked into, and the figure still meets the specification's
0.5 %. At slow_cold the agreement is 0.08 %. The row was not run at typ, nor on the extracted channel, which
needs the summer drawn with the section.

8. Failures met in the input_path testbench
-------------------------------------------

8.1 Operating point with multiplier loads at ss_cold_3v6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eight other transconductors were first loaded by their multipliers'
input sides (sign switches, cascoded diodes and source switches, written
from the extracted multiplier at build time). At ss, -40 C and VDDA 3.6 V
the operating point then stopped with a load's return diode node at NaN
and a timestep too small on ibias, although the same deck converges in 3 s
without the loads. A nodeset of the loads' inputs let the first operating
point converge, but the transient's own operating point still stopped. A
1 TOhm shunt on every node (`.option rshunt=1e12`) makes both converge at
every corner and crossing, and takes under 4 pA from any node.

8.2 Multiplier probes on the extracted multiplier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input_path_gain row runs the testbench in CI, where the multiplier is
the extracted one and its devices are renumbered. The probes of the copy
and return-mirror VDS,sat then fail, and with them the whole run. These
margins are now read only with multiplier_probes = 1, which the crossings'
margin rows set and which needs --schematic. Without it the testbench
prints the gain, tail-margin and diode-cascode figures, which use nodes
only. At typ on the extracted multiplier (`signoff sim signoff/conv.toml
input_path --corner typ`, commit 28fc63d) the run has no ngspice error and
the gain reads +0.40 to +0.46 %, within 0.02 % of the schematic. slow_cold
and fast_hot were not run on the extracted multiplier.

8.3 Cost of the multiplier loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight whole multipliers with their weight bits low, as loads of the other
transconductors, took 420 to 470 s a run at typ and fast_hot, against about
130 s with the typed diodes before. The input sides alone, written by
tools/load_diodes.py into build/input_path, take 154 to 210 s and give the
same gains to 0.002 %. One transconductor and one multiplier with m = 8 in
place of eight of each gave the same gains to 0.004 % in 98 s, but 45 uA
more supply current than eight separate instances. That cause was not
found, so m is not used.

9. Drawn section
----------------

The summer draws the rsil section as two 0.5/75.45 um segments in series,
and ip/feedback.spice carries the same two devices, so that the schematic
and the extraction agree. The two segments read within 5 Ohm of the
1/300 um section of the centring runs at every resistor corner and at -40,
27 and 125 C (an ngspice DC run on the kit's models, 2026-12-21). With the
drawn and extracted summer, the local .ci/run of commit c358a87 read one
input path at +0.40 to +0.46 % at typ, +1.27 to +1.32 % at slow_cold and
-1.28 to -1.39 % at fast_hot, and the lowpass kernel error at 0.40 %,
1.09 % and 1.60 %, against 0.30 %, 1.94 % and 3.12 % before the section.
