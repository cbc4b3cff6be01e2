.. ---------------------------------------------------------------------------
.. benches.rst  design notes of the whole-channel benches
.. ---------------------------------------------------------------------------

Whole-channel bench notes
=========================

The whole-channel benches (kernel, settle, offset, power and noise) include
ip/channel.spice with the converter model. The kernel bench runs the
sequencer through d_cosim, and the others drive the same lines from sources
through kit buffers. The failures below were met while bringing them up, each
in a single run of `signoff sim signoff/conv.toml BENCH --corner CORNER`.

1. Storage nodes floating at the operating point
------------------------------------------------

The first kernel run stopped in its operating point. The bridges hold every
sequencer line low until the first evaluation, so the shutter was closed and
all ten storage nodes floated. The co-simulation wrapper now sends shutter
and sink enable out inverted and the bench restores them with kit
inverters, so that the all-low start keeps every storage node on its
follower. Between frames the sequencer also holds the pixels at reset with
the shutter open and the sinks on, so that no storage node floats while the
channel is idle.

2. Kernel bench over its CPU budget
-----------------------------------

At typical the first complete kernel deck had not finished after 30 minutes.
Three causes were found by timing short windows of the deck. XSPICE cuts
trtol to 1 wherever an A device is present, which the configuration undoes
with `set xtrtol=7`. The analog 40 MHz clock put two breakpoints in every
period and added about 40 % to the run, so the clock is now a digital
oscillator that reaches only the logic. A maximum step of 1 ns forced at
least a thousand points per microsecond, so the step limit is 5 ns. The
integration phase was cut to one unit of t_int (four clocks) with the
photocurrent raised to match, as section 6 of Architecture of the 3x3
convolution channel allows.

3. Operating point at slow_cold
-------------------------------

At slow_cold the operating point of the channel was still in dynamic gmin
stepping after 30 minutes, and node sets at the typical levels did not help.
The transient benches now start from zero with the supplies ramping in
100 ns (`uic`), and the lines hold the pixels at reset for 1.5 us.

4. Bias lines slow to come up
-----------------------------

The first settle run at slow_cold from the supply ramp gave a lowpass output
near 2.9 V that had not settled after 1 us. The multiplier's cascode line
vcasn was still at 0.5 to 0.9 V 3 us after the ramp, because 2 uA charged
about 5.5 pF of decoupling (the bias block's and nine multipliers'), so the
copies' cascodes starved and the diode nodes rose to 2 to 3 V. An `.ic` on
the line did not help, because the capacitor's own series node starts at
zero. The vcasn and vpark legs of the bias block now run at four times the
current with four times the device width and a quarter of the resistor, so
the levels are unchanged and the lines come up within about 1 us.

5. Timestep too small at fast_hot
---------------------------------

The kernel deck stopped at fast_hot at the first reset release with a
timestep too small at the core of the reset level shifter, with and without
the operating point, with trap or gear and with any xtrtol. The bridges ramped
in 0.2 ns while the step limit was 5 ns. With 1 ns bridge edges the same
window runs through, in fewer points, and the kit buffers still set the edges
that reach the level shifters.

6. Settling figure taken in the strobe's kick
---------------------------------------------

The first settle run gave 976 ns for every step. The final value was the mean
over the last 20 ns of column enable, where the converter's strobe kicked
the output by 2 to 8 mV, and the freeze pulses of each frame were judged as
slots. The settle bench now keeps the converter tracking, and the settling
measurement leaves out pulses shorter than 500 ns.

7. Power read while the supply current still rose
-------------------------------------------------

The first power run with the supply ramp read 1.40, 1.59, 1.85 and 1.89 mW
for the four kernels in turn, rising although Sobel selects the fewest
copies. The supply current was still rising 2 us after the ramp. The power
bench now gives each kernel 1 us from 3 us after the ramp and averages the
last 500 ns, and reads 1.76 to 1.91 mW at typical.

8. Where the kernel deck spends its time
----------------------------------------

The kernel deck's first 3.5 us (power-up, the dark frame and the first slot
of the next frame) were timed at typical on the schematic of commit 358d7c7,
one run a variant, in one `signoff sim` call on an otherwise idle machine.
The following table gives the results.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Variant
     - CPU time (s)
     - Accepted points
     - Rejected points
   * - deck as it stands, co-simulated sequencer
     - 127.1
     - 2234
     - 661
   * - the sequencer's lines as PWL sources, no d_cosim
     - 110.8
     - 2262
     - 664
   * - co-simulated, maximum step 25 ns in place of 5 ns
     - stopped
     -
     -

Only 14 of the 2233 time points fall on one of the 281 clock edges, so the
digital clock adds no analog breakpoints worth removing. The 13 % that the
co-simulation costs is its own evaluation, not extra points. The larger
maximum step stopped with a timestep too small at a photodiode node at
3.36 us. Binned by phase, the points crowd at the switching events: each
250 ns slot takes about 250 points, of which 30 fall in the 150 ns after
column enable has settled and the rest within 25 ns of the coefficient
change, column enable's edges and the converter's strobe. More than 1000
steps are shorter than 0.1 ns. The breakpoint lever is therefore not taken.
The deck keeps its reltol of 1e-3, and no window, kernel or corner is
dropped.

9. Offset samples from the operating point
------------------------------------------

An offset sample spent about half of its 146 to 160 s bringing the supplies
and bias lines up from zero. At typical the operating point converges in
seconds, so each sample now starts from it, with the supplies at their
levels and the pixels held at reset, and its frame begins 100 ns later.
With reltol at 1e-3, as in the kernel deck, a sample takes 58 s (schematic
of commit 358d7c7, nominal devices, one run). The offset read -5.451 mV in
place of -5.477 mV with the default reltol, and the lowpass zero level
-4.139 mV in place of -4.353 mV.

10. Extracted fingers slowed the channel
----------------------------------------

Magic extracts every finger and unit of the drawn multiplier as a device of
its own, 200 MOS devices against the schematic's 62, so the nine multipliers
put about 1800 PSP devices into the channel. A 3.5 us window of the kernel
deck at typical took 516 s on that netlist against 185 s on the schematics
of the same day, with the same number of time points and iterations. The
Makefile now merges parallel fingers of equal length back into one device
with the summed width, junction areas and perimeters and the finger count
as ng (tools/merge_parallel.py), drops the shorted dummies, keeps every
extracted capacitor, and signoff/conv.toml simulates that netlist, which
signoff matches against the schematic. The same window then took 233 s. The
multiplier testbench gives the same weight error to 0.0001 % and the same
SUM capacitance to 0.02 fF on either netlist at typ and fast_hot, and the
summer's phase margin at fast_hot moves from 68.10 to 68.09 deg.

11. Held tail lines in the power and noise benches
--------------------------------------------------

Each transconductor samples its own held copy of the tail line while column
enable is low. The power bench held column enable high from the supply
ramp, so the held lines never sampled vbt and stayed near their starting
level, the tails ran fully on, and the local .ci/run of commit e2acd24 read
11.6 mW. Column enable now rises at 1.5 us, once the bias is up, and the
bench reads 2.02 mW (`signoff sim signoff/conv.toml power --corner typ`,
2026-12-21). The noise bench computes its operating point with column
enable on, where a held line has no DC path, and the same run read 0.71 mV
with the tails off. The bench now ties each held line to vbt through
100 MOhm, which holds it within 2 mV of vbt, and reads 0.97 mV at typical.

12. Offset after the tail gating
--------------------------------

The local .ci/run of commit e2acd24 read an offset sigma of 12.50 mV over
the 30 samples at typical (mean -3.5 mV), against 9.35 mV for the first cut
with ungated tails on schematics and 10.14 mV for the same netlists in a
later scratch run. Twelve samples of the gated design on schematics spread
wider still (20 mV). Two checks on 2026-12-21, each of the 30 fixed-seed
samples at typ through `signoff sim ... offset --samples 30`, rule out two
suspects. Started from the supply ramp as before (uic, reltol 1e-3), the
gated design reads 12.52 mV, so the start from the operating point is not
the cause. With the first cut's ungated transconductor and bias and
everything else as committed, 28 samples read 17.1 mV, so the gating is not
the cause either. The drawn blocks' extracted netlists under mismatch and
the draw itself remain to be examined. The row is listed as missed in
signoff/pending.

The cause was found on 2026-12-21 in the multiplier, not in the benches:
its ratio error times the 10.5 uA common-mode current of each input. Its
units, return mirror and standby sinks were enlarged (multiplier notes,
section 6), and `signoff sim signoff/conv.toml offset --samples 30` on the
drawn and extracted multiplier then read 9.58 mV. The first cut's 9.35 mV
came from the same multiplier with other draws.

13. Dark level of the input_path bench
--------------------------------------

The input_path bench picked the storage nodes' dark level from the supply
alone: 1.6 V at 3.0 V, 2.3 V at 3.3 V and 2.6 V at 3.6 V, the levels of the
three sign-off corners. At the crossing ss, -40 C, VDDA 3.6 V its operating
point stopped with a timestep too small (`make crossings`, 2026-12-21): the
inputs sat at the fast and hot level of 2.6 V, where the replica pixel
sits at 2.34 V, and the pair's sources were pushed against VDDA. The bench
now holds a replica pixel at reset, reads its storage level from the first
operating point, and ramps the three dark sources to it from 100 to 300 ns,
before column enable first rises. The supply's level only starts the
operating points, with 2.35 V at 3.6 V: starting the transient's operating
point at the replica's own 1.83 V stopped it at slow_cold. With the
replica's level, the bench runs at all six crossings and the three corners
(`signoff sim signoff/crossings/crossings.toml input_path --schematic` and
`signoff sim signoff/conv.toml input_path --schematic`, 2026-12-21).

14. Overshoot of a full-scale step
----------------------------------

At fast_hot the lowpass step of the settle bench (all nine pixels lit, a
1.18 V step) reached 3.05 V for a final 2.38 V, 57 % of the step, and the
step of the zero slot that follows the Roberts slot fell 41 % past its final
value. The figures of this section come from ngspice runs, at fast_hot on
2026-12-21, of the deck that `signoff sim signoff/conv.toml settle --corner
fast_hot` writes for commit fbbe382, with extra saves and with one change at
a time in its cells. The settle bench now prints overshoot_pct for every
slot that steps by at least 0.1 V, measured from the level where the slot
begins.

The following table gives the lowpass slot at fast_hot, with times from the
rising edge of column enable.

===========================================  ========  ========  ==========
Quantity                                     Start     Final     90 % at
===========================================  ========  ========  ==========
pixel-side source, srca (V)                  2.213     2.376     1.8 ns
replica-side source, srcb (V)                2.413     2.903     17.8 ns
pixel-side output, ia (V)                    0.516     0.692     17.8 ns
replica-side output, ib (V)                  0.439     0.539     39.0 ns
direct diode, gd at w = +4 (V)               0.524     0.673     20.9 ns
return mirror gate, ret at w = +4 (V)        3.208     3.146     70.4 ns
current drawn from SUM, nine multipliers     --        51.3 uA   peak 74.8 uA at 50 ns
SUM (V)                                      1.200     1.200     least 0.931 at 30 ns
===========================================  ========  ========  ==========

The current reaches SUM in about 20 ns, faster than the summer can follow
with the 1.2 pF that nine drawn multipliers and the wire put on SUM. The
summer slews, SUM falls 0.27 V below VZERO, and the charge then held on SUM
(about 0.3 pC) returns through C_F and drives OUT past its final value by
about that charge over C_F. Two lags add to it, and both make the direct
copies lead. In the 25 ns with the tails off, R_S drains the replica-side
source into the lit pixel side, so srcb starts 0.49 V low against 0.16 V for
srca and ib comes up about 20 ns after ia. The return mirror of a multiplier
at a small weight carries a few microamperes on about 720 um2 of gate and
reaches its level in 70 ns, against 21 ns for the direct diode, so the
current drawn from SUM peaks 46 % above its final value (the multipliers'
own capacitance recharging is part of the peak).

The following table gives the worst three slots after one change at a time.
Only the first row is the committed design. The others are trials in
scratch copies of the cells, and none is committed.

==================================================  ========  ========  ==========  ==========
Cells                                               Lowpass   Roberts   Zero after  Worst
                                                    (%)       (%)       Roberts     settling
                                                                        (%)         (ns)
==================================================  ========  ========  ==========  ==========
extracted multiplier and summer, as committed       57.2      36.6      41.5        164.2
schematic multiplier                                48.7      36.9      39.1        149.4
schematic multiplier, return standby 6 uA           43.1      28.0      31.9        125.5
schematic multiplier, return standby 10 uA          41.8      25.2      26.7        123.5
R_S split by a switch that opens with the tails     50.9      26.2      47.2        165.8
1 pF on ia and on ib                                21.5      13.0      41.7        179.2
summer with tail, mirror and output stage doubled   33.6      33.2      38.9        164.0
doubled summer and 10 uA standby                    22.5      22.9      25.3        124.2
doubled summer, 10 uA standby and R_S split         12.8      15.0      31.6        112.9
==================================================  ========  ========  ==========  ==========

The committed design overshoots in the same way at every corner. The
following table gives its settle bench at the three corners, from the same
deck with each corner's models and supplies.

=========  ==============  ===============  ===============
Corner     Worst settling  Worst overshoot  Slot of the
           (ns)            (%)              worst overshoot
=========  ==============  ===============  ===============
typ        128.8           60.0             lowpass
slow_cold  134.5           57.9             lowpass
fast_hot   164.2           57.2             lowpass
=========  ==============  ===============  ===============

No change to the blocks that are not drawn brings the overshoot near 10 %.
A capacitor on the transconductor outputs slows the rising steps enough but
leaves the falling ones and costs 15 ns of settling, and opening R_S
shortens the replica-side lag without helping. The largest share lies in
the drawn summer, whose slew rate no longer matches the SUM load of the
drawn multipliers, and the next in the multiplier's return mirror. The
three changes together bring the rising steps to 13 and 15 % and the worst
settling to 113 ns, but the zero slot after the Roberts slot still falls
32 % past its value, so the end of a slot, where the tails turn off with
the copies still selected, needs a look of its own. The design is left
unchanged, and settle_overshoot fails at fast_hot until the summer and the
multiplier are redrawn for it.

15. Solver of the kernel deck
-----------------------------

The kernel deck's first 4 us (power-up, the dark frame and the first slot
of the next frame) were counted at typical with the drawn multiplier and
summer extracted, one variant a run, through `signoff sim` of a scratch
copy of signoff/conv.toml whose command bench writes the deck as the kernel
bench does, stops it at 4 us and adds `rusage all` after the run. The
runs were made on 2026-12-21 from commit 8de1829 on a machine shared with
other simulations, which moved the CPU time of two identical runs by up to
13 %. The counts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Variant
     - CPU time (s)
     - Load (s)
     - Factor and solve (s)
     - Iterations
     - Accepted points
     - Rejected points
   * - deck as it stood, Sparse 1.3 solver
     - 179.0
     - 120.0
     - 47.7
     - 12022
     - 2475
     - 737
   * - `.option klu`
     - 121.0
     - 95.4
     - 14.8
     - 12192
     - 2494
     - 749
   * - `.option klu itl4=30`
     - 136.2
     - 108.3
     - 18.0
     - 12192
     - 2494
     - 749

The deck has 7205 equations. The channel holds 888 MOS devices, of which
the nine extracted multipliers hold 612, and 6252 extracted capacitors.
Every PSP device is evaluated at every iteration, so the load of the
devices takes two thirds of the analysis and the factor and solve of the
matrix most of the rest. This ngspice build uses its Sparse 1.3 solver
unless a deck asks for KLU, and neither signoff's nor the kit's .spiceinit
does.

Between 2.0 and 4.0 us the run accepts 1833 points. Ten of them fall on
PWL corners (the coefficient sources at four slot boundaries and one change
of the photocurrents) and four on an edge of the digital clock, while 1113 fall within 2 ns after a corner of
a bridge ramp. Each edge of a sequencer line costs 55 to 60 points in the
3 ns after its bridge starts to ramp, while the kit buffers, the level
shifters and the 150 to 200 fF lines switch, and about one point a
nanosecond after that. 980 steps are shorter than 0.1 ns. A larger itl4
changes no count, so the rejected points come from the truncation error
test and not from Newton failures.

KLU is taken, in the deck's own options. The stored and held voltages of
the window move by at most 0.024 mV against the Sparse run. The whole
kernel command at typical was run before and after (`signoff sim
signoff/conv.toml kernel --corner typ`, 2026-12-21, the deck from commit
8de1829 with and without the option), with the results in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Solver
     - Deck (min)
     - Command (min)
     - Roberts (%)
     - Sobel (%)
     - Laplace (%)
     - Lowpass (%)
   * - Sparse 1.3
     - 31.2
     - 33.3
     - 0.3998
     - 0.3782
     - 0.4952
     - 0.3034
   * - KLU
     - 23.4
     - 26.1
     - 0.3998
     - 0.3783
     - 0.4953
     - 0.3039

The worst window of each kernel moved by 0.005 mV or less, except the
lowpass's, which moved by 0.024 mV. No held output moved by more than
0.07 mV and no signal by more than 0.04 mV, and the model's agreement
stayed at 0.1435 %. The times are wall times of single-threaded runs on the shared
machine, and the Sparse command took 33.3 min of user and system time
under /usr/bin/time. Neither larger itl4 nor the breakpoint lever of
section 8 is taken. KLU breaks .noise, so the noise deck of the
characterisation and the noise bench keep the Sparse solver.

The kernel command with KLU and the pixel deck of the characterisation
started from a supply ramp (model notes, section 8) was then run at
slow_cold and fast_hot on 2026-12-21 with the code of commit a33d754 and six
to seven runs on the 8 cores, with the results in the following table. The
times before are those of the local .ci/run of commit 6d893e4, and the
errors before are those of the model notes, section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Deck (min)
     - Command (min)
     - Roberts (%)
     - Sobel (%)
     - Laplace (%)
     - Lowpass (%)
   * - slow_cold, before
     - 31
     - 37.3
     - 0.76
     - 0.40
     - 0.58
     - 1.94
   * - slow_cold, KLU
     - 26.5
     - 31.0
     - 0.7566
     - 0.3971
     - 0.5832
     - 1.9347
   * - fast_hot, before
     - 33
     - 36.9
     - 1.47
     - 1.22
     - 1.58
     - 3.12
   * - fast_hot, KLU
     - 29.0
     - 31.9
     - 1.4729
     - 1.2215
     - 1.5813
     - 3.1170

The agreement was 0.0784 % at slow_cold and 0.1469 % at fast_hot. The bar of
30 minutes a corner is met at typical and missed by one to two minutes at
the other corners on this load, of which the 5 ns step limit of the pixel
deck below takes back about half a minute.

The kernel command's other steps were timed on the two typical runs from the
run folder's file times. The characterisation took 2.0 and 2.5 min, with
the pixel deck the longest at 53 to 63 s, then mismatch_multiplier.sp at 15
to 22 s, the transconductor at 15 to 20 s and the multiplier at 14 to 16 s.
The model's two runs took 8 s in all and are not cut. The pixel deck ran
with a step limit of 0.5 ns, its tran step, which is now the kernel deck's
5 ns. Run alone from a scratch copy of the decks, the pixel block then took
45 s in place of 84 s at typical and 60 s in place of 91 s at slow_cold,
and the dark levels moved by 0.04 mV or less (model notes, section 8).

16. Configurations side by side in CI
-------------------------------------

.ci/run starts signoff/multiplier.toml and signoff/summer.toml with -j 1
each beside signoff/conv.toml with -j 6, so that the three runs hold the 8
cores between them. The channel's run ends on its three kernel commands,
one core each, so six cores are enough for it. Each run writes its own
folder (build/signoff/NAME) and log (build/NAME.signoff.txt), and the logs
are printed in the order of the configurations once each run has ended. A
non-zero exit or a last line other than SIGNOFF PASS or SIGNOFF OPEN of any
run fails CI. The script ends by printing the wall time and the user and
system time of all its children from bash's `times`. Its logic was checked
on a temporary copy in which `signoff` was a stub that printed a chosen
verdict and exit code, with a pass, a FAIL with exit 1, a garbled verdict
and an empty log with exit 0, an OPEN, an ERROR with exit 2 and a PASS with
exit 1, which exited 0 only for the pass and the OPEN. .ci/run itself was
not run, so the whole run's time with KLU is not measured.

With the CDS frames the channel's run no longer ends on its kernel
commands. In the local .ci/run of commit b1a8911 the kernel commands took
22.5 to 23.0 minutes, but the freeze bench, whose rows come late in the
configuration's order, started its two 12-minute runs 18 and 19 minutes in
and ended the spec check at 31.3 minutes, while the lanes of the short
configurations stood idle after about 6 minutes. The following table
gives three local runs of .ci/run on clean clones, all of which exited 0
with the same figures. Commits b1a8911 and 3e254af run the same code and
the same .ci/run, and commit e89a66e differs only in giving the channel
seven cores and running the four short configurations one after another on
the eighth.

=======  =====================  =========  =========  ===========================  ==============
Commit   Cores of the channel   Wall       CPU        Kernel commands              Freeze starts
=======  =====================  =========  =========  ===========================  ==============
b1a8911  6, shorts in 2 lanes   38.2 min   179.8 min  22.5 to 23.0 min a corner    18 to 19 min
e89a66e  7, shorts in 1 lane    36.1 min   198.4 min  24.9 to 25.7 min a corner    16 min
3e254af  6, shorts in 2 lanes   41.6 min   196.7 min  24.2 to 25.4 min a corner    20 to 22 min
=======  =====================  =========  =========  ===========================  ==============

The two runs of the same code differ by 3.4 minutes of wall time and 17
CPU minutes, which is more than the difference between six and seven
cores, so the three runs do not show which is better. .ci/run keeps six
cores for the channel, the setting of the last run.

17. Drawn transconductor and bias block
---------------------------------------

With the transconductor and the bias block extracted, the kernel deck at
typ ran 2.7 % longer than with their schematics (28.3 against 27.5 min,
`signoff sim signoff/conv.toml kernel --corner typ` of commits ad4c821 and
4100026 run side by side, 2026-12-21). It took 0.6 % more time points
(25476 against 25333), so most of the cost is per time point: five rppd
segments in place of one in each transconductor, each with its joints and
the thermal node of the kit's resistor model, and the wiring capacitors of
two more blocks. The characterisation as a whole ran in the same time as
before (68 against 69 s at typ, `signoff sim signoff/conv.toml
characterise` of commits 33f7d03 and 4100026 side by side), because its
transconductor deck, which took 12 s, now takes 5 s with steps of 4 ns in
place of 1 ns (model notes, section 10).

Two levers were measured before they were taken. The KLU solver took 8 to
30 % off the characterisation's pixel, transconductor, multiplier and
mismatch decks, but its singular-matrix warnings at the joints of R_S and
inside the multiplier stopped the characterisation at every corner, so it
was not taken there. Wiring capacitors under 0.1 fF are about half of the
multiplier's 690 (14.3 fF of its 2037 fF), and leaving them out of the
merged extraction of every drawn block took 3.5 % off a 5 us window of the
kernel deck (140.3 against 135.4 s of CPU time, two ngspice runs side by
side on the deck of commit ad4c821), while the held output at the eight
samples of that window moved by at most 0.04 mV. tools/merge_parallel.py
now leaves them out.

The following table gives the whole kernel command at typ before and after,
run side by side on the same machine while the local .ci/run of commit
d6d9411 held its other cores.

.. list-table::
   :header-rows: 1

   * - Commit
     - Transconductor and bias
     - Deck
     - Characterisation and model
     - Command, CPU
   * - 4100026
     - schematics with wire loads
     - 1333 s, 25333 points
     - 99 s
     - 1367 s (22.8 min)
   * - d6d9411
     - extracted, capacitors under 0.1 fF left out
     - 1320 s, 25504 points
     - 96 s
     - 1365 s (22.7 min)

The drawn blocks therefore add nothing to the kernel command. The kernel
errors at typ moved from 0.41, 0.37, 0.49 and 0.40 % (Roberts, Sobel,
Laplace, lowpass) to 0.44, 0.38, 0.50 and 0.33 %, and the model's
agreement from 0.14 to 0.12 %.

The input_path testbench read the tails' drain-source saturation voltage
through device probes (@n.xgm.xtaila...), which the extraction renumbers,
so it stopped on the extracted transconductor. The tail probes now sit
under the device_probes parameter with the multiplier's, and the margin
rows are read with --schematic and device_probes = 1 as before.

18. CDS frames of the offset, freeze and noise benches
------------------------------------------------------

In the CDS mode the channel converts each window twice, first on the reset
levels that the storage nodes freeze inside the exposure and then on the
signals. The CDS result of a slot is the signal read's held output less the
reset read's. The offset, freeze and noise benches each cover one side of
it, and every line and read time of the first two comes from
`timing.frame_edges(..., cds=True)`.

The offset bench runs one dark CDS frame a sample at the shortest CDS
setting (t_int code 0) with one slot in each read (n_slots 0) and the
Laplace kernel in both. It prints offset_mv, the signal read's held output
less 1.2 V, which the specification's offset_sigma row keeps, and
cds_offset_mv, the signal read's held output less the reset read's, which
the project row offset_cds_sigma holds to 2 mV of sigma. The frame has one
slot a read, so the lowpass zero slot of the earlier frame is gone and
lowpass_zero_mv is no longer printed. signoff keeps one run folder for each
bench and sample (spec/offset/typ_sample_N), so both rows read the same 30
runs. Note that `signoff sim signoff/conv.toml offset` runs all 30 samples
unless `--samples 0` is given, which runs the nominal one alone.

The first two samples read a CDS sigma of 0.0042 mV, which signoff took for
a figure printed without its unit's prefix and left unjudged. The
difference cancels the static offsets, so the figure is right, and the
bench lists cds_offset_mv under as_printed.

The freeze bench adds one lit CDS frame after its dark and full-white
frames, at the shortest CDS t_int with eight slots a read (84 clocks of
t_int, 92 clocks from one shutter fall to the other, 4.85 us in all). The
photocurrent is on from the reset to the end of the frame, so the followers
keep falling through the reset read. Pixels 1, 3, 4 and 7 are full white, 0
is at half swing, 2, 5 and 6 are dark and 8 is saturated (exposure 1.6),
where full white is the charge of full swing (38.4 fC) between the two
shutter falls. Both reads run Roberts, Sobel, Laplace and lowpass twice in
that order, each kernel set in clock 9 of the slot before, and the first of
each read before its freeze. The deck writes the storage nodes and the held
outputs into two tables, and tools/cds_figures.py applies the kernels and
prints the figures in the following table, each the slot of largest
magnitude. The deck walks the follower sources by their full names, because
ngspice reads `$pixel.sf` as a variable named pixel.sf and the first
version stopped there in a dry run on a dummy netlist.

=========================  ================================================================
Figure                     Definition
=========================  ================================================================
cds_error_pct              CDS result less the exact kernel of the nine storage nodes'
                           falls from the reset read's shutter fall to the signal read's,
                           in percent of 1.0 V (project row freeze_cds_error, within 4 %)
cds_return_pct             kernel of each storage node less its follower's source, 1 ns
                           before the signal read's shutter falls, in percent of 1.0 V
                           (project row freeze_cds_return, within 0.2 %)
cds_replica_fall_mv        replica storage node, reset read less signal read
cds_replica_unreturned_mv  replica storage node less its source, 1 ns before the signal
                           read's shutter falls
=========================  ================================================================

The noise bench prints cds_noise_mv, an estimate of the CDS result's noise
from the kTC and .noise terms of two reads, counted as independent: twice
the circuit's .noise, twice the pixels' storage kTC and twice the whole
replica term. A pixel's photodiode is not reset between the reads, so its
reset kTC cancels. The replica's reset is held on, so its photodiode is
sampled afresh at each read and does not cancel. Counting the two
conversions as independent overstates the low-frequency part, which the
difference partly cancels. The bench stays on its own lowpass kernel.

The following table gives the figures, each from one run on 2026-12-21 or
2026-12-22 of `signoff sim signoff/conv.toml BENCH --corner CORNER` at the
commit named, with the drawn blocks extracted. The 30 samples ran once,
with `--samples 30 -j 2`, and took 2492 s of CPU time (83 s a sample) and
21 minutes of wall time. The Laplace noise figures come from the
noise bench's generated deck with the Laplace weights and kTC factors
typed in by hand (72/64 for the pixels and none for the replica, whose
weights sum to zero), run in a scratch folder.

==========================================  =========  =========  ============  =================
Figure                                      Corner     Value      Limit         Commit
==========================================  =========  =========  ============  =================
offset.offset_mv, nominal                   typ        -4.019 mV                1d032fe
offset.cds_offset_mv, nominal               typ        -0.051 mV                1d032fe
offset_sigma, 30 samples                    typ        9.48 mV    at most 12    33552b7
offset_cds_sigma, 30 samples                typ        0.021 mV   at most 2     33552b7
freeze.cds_error_pct                        slow_cold  +1.14 %    within 4 %    06ded51
freeze.cds_error_pct                        fast_hot   -2.68 %    within 4 %    06ded51
freeze.cds_return_pct                       slow_cold  +0.040 %   within 0.2 %  06ded51
freeze.cds_return_pct                       fast_hot   +0.051 %   within 0.2 %  06ded51
noise.cds_noise_mv, lowpass, 125 C          typ        1.28 mV                  e50943c
noise.cds_noise_mv, Laplace, 125 C          typ        1.31 mV                  e50943c, by hand
noise.cds_noise_mv, Laplace, 27 C           typ        1.26 mV                  e50943c, by hand
==========================================  =========  =========  ============  =================

The worst CDS error sits in the lowpass slots at both corners, where the
window reaches 0.95 V above the zero level at fast_hot (full white falls
629 mV there and the saturated pixel 1004 mV), and it follows the gain
drift that the full-white lowpass of the normal frame shows at the same
corners (+1.91 % and -1.31 %). The return is treated in the pixel notes,
section 4. In the mismatch run, which has no noise because ngspice devices
are silent in transient, the CDS difference holds only its static residue,
so the random part of the CDS offset is the Laplace estimate above. Over
the 30 samples the CDS difference has a mean of -0.050 mV and a sigma of
0.021 mV, against a mean of -0.40 mV and a sigma of 9.48 mV for the single
read. With the 1.26 mV of the noise estimate at 27 C added, the CDS offset
of a Laplace window is about 1.26 mV rms.

The lit CDS frame is the freeze bench's costliest part. At fast_hot the
bench took 782 s of CPU time against 245 s without the frame, two runs side
by side (commits 2a8a812 and 1e608ff, 2026-12-22), and the dark and
full-white frames' figures came out the same to the last digit printed. The
frame's 16 slots and two freezes are dense with edges, and the deck keeps
the configuration's reltol of 1e-4. A scratch copy of the slow_cold deck
with reltol 1e-3 ran in 469 s against 882 s, but moved lowpass_error_pct
from +1.908 to +1.750 % and cds_error_pct from +1.144 to +1.028 %, so that
lever is not taken.

The following table gives the offset sample's CPU time, two runs side by
side on a machine shared with other simulations, each `signoff sim
signoff/conv.toml offset --corner typ --samples 0 -j 1` (the nominal
sample, with the .lib calls of its header). The first pair ran on
2026-12-21 with the first cut of the CDS frame, and the second on
2026-12-22 with the committed one.

=====  ==============================================  =========  ============  ============
Pair   Frame                                           Commit     Time points   CPU time (s)
=====  ==============================================  =========  ============  ============
1      normal, t_int code 4, Laplace and lowpass       1e608ff    1051          68.0
1      CDS, first cut                                  723978d    1195          76.3
2      normal, t_int code 4, Laplace and lowpass       1e608ff    1051          73.0
2      CDS, weights from the start, stop at the        1d032fe    1103          79.7
       last strobe
=====  ==============================================  =========  ============  ============

The CDS frame is 53 clocks against 57, but it costs more, because the
points crowd at the line edges. Binned by clock, a quiet clock takes 5
points (the 5 ns step limit) and a clock with an edge 60 to 107, and up to
its last read the CDS frame has 13 clocks with edges against 10. Two levers
are taken, neither of which touches the solver. The run stops at the last
strobe's fall, which leaves out the 60 points of that edge after the last
read, and the Laplace weights are set from the start, which leaves out the
change before the first slot and moves the nominal CDS difference from
+0.036 to -0.051 mV. Scratch copies of the generated deck tried a larger
step limit. With both levers, 10 ns took the sample to 995 points but not
to less CPU time (84.6 s against 78.3 s in the same pair) and moved
offset_mv by +0.05 mV, and on the first cut 25 ns moved offset_mv by
+0.5 mV, so the step limit is kept. The CDS sample therefore still takes
about 9 % more CPU time than the normal one (5 % more points), and the aim
of no growth is not met.

The CDS frames add about 9 CPU minutes to each freeze run, 7 s to each
offset sample, one fault run of the logic bench (about 2.7 CPU minutes) and
14 s to the logic bench. The KLU solver, which the kernel deck already
uses, takes this back in the transient decks without .noise. Each pair in
the following table ran side by side at the same time on this machine,
with six to eight other runs beside it, on commit e037f82 (2026-12-22), the
first of each pair as committed there and the second with `.option klu`
added in a scratch clone.

==========================  =========  ===========  ===========  =====================================
Run                         Corner     Sparse (s)   KLU (s)      Figures with KLU
==========================  =========  ===========  ===========  =====================================
offset, nominal sample      typ        82.8         67.3         cds_offset_mv -0.052 against -0.051
freeze                      fast_hot   1014         789          lowpass_error_pct -1.3076 against
                                                                 -1.3066, the rest unchanged
settle                      typ        346          270          settle_ns 26.152 against 26.174 at
                                                                 the shortest, the rest unchanged
power                       typ        130          101          unchanged
input_path                  typ        187          174          unchanged
==========================  =========  ===========  ===========  =====================================

The 30 offset samples all converged with KLU and read 9.479 mV and
0.0213 mV of sigma (2322 s of CPU time five at a time beside two freeze
runs). With KLU the settle bench read 131.76 ns at slow_cold and 168.78 ns
at fast_hot, and the freeze bench at slow_cold +1.905 % (lowpass), +1.145 %
(CDS error) and +0.040 % (return) in 712 s, as before to the printed digit. The offset, settle, freeze and power decks take KLU. input_path,
where KLU saved 7 %, keeps the Sparse solver, because its operating point
needed a node shunt at ss, -40 C, 3.6 V and was not tried with KLU at the
corners.
