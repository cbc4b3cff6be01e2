.. ---------------------------------------------------------------------------
.. transconductor.rst  design notes of the transconductor
.. ---------------------------------------------------------------------------

Transconductor design notes
===========================

1. Design
---------

The transconductor is a 100/0.6 um PMOS pair in source-tied wells with an
89 kOhm rppd between the sources and a 36/4 um PMOS tail on each side. Column
enable gates the tails, so no tail current flows while the pixels
integrate. Each tail has a PMOS switch (col_en_n) at its drain, where the
tail moves the least gate charge, and a small PMOS that ties the drain to
vdda while column enable is low, so the tail then has no VDS at all. A
keep-alive of 0.5 uA (1/20 of a tail) from vbt feeds each output at all
times and keeps the multiplier diodes biased between slots.

The tails do not sit on the shared tail line vbt. Each transconductor holds
its own copy of the line (vbl) on a 3 pF cap_cmim. A PMOS hold switch on
col_en connects vbl to vbt while column enable is low and opens about 1 ns
before the tail switches close, which is the edge order of the level
shifter. The tails' gate charge at turn-on therefore lands on the hold
capacitor, and at turn-off it comes back off it before the hold switch
closes. Half-size dummies on both sides of the hold switch, clocked on
col_en_n, take back the switch's own channel charge. The held level sits
about 20 mV below vbt during every slot and every freeze alike, which gives
the tails 12 % more current than their size, and the tails are drawn at 0.9
of the bias diode's unit for that reason. The hold capacitor goes to vss, so
that after a supply ramp vbl starts low and the bias diode, which pulls up
hard, charges it.

The line is sized in the following table. The charge figures are from a
check deck of nine transconductors on the bias block at typical.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - charge that 18 tails cut at their gates move on the line
     - about 10 pC (0.9 V on about 0.6 pF of gate each)
   * - charge that 18 tails cut at their drains move on the line
     - 0.6 pC (a 63 mV dip on the old 2 pF plus 7 pF of tail gates)
   * - old tail line, 4 uA diode (gm about 24 uS) on 9 pF
     - 0.37 us time constant, 6 mV still off 1 us after the edge
   * - a diode that recovers 0.6 pC on 9 pF within the 10 ns "tails on" line
     - gm of 0.9 mS, about 150 uA at the tails' density
   * - one transconductor's two tails on its 3 pF held copy
     - about 60 fC, a static 20 mV that returns at turn-off
   * - vbt with nine held copies between slots (20 uA diode, 29 pF)
     - 0.25 us time constant

The table of section 4 gives the input_path figures at each corner.

2. Keep-alive
-------------

The keep-alive feeds ia and ib directly and never the sources. The first cut
fed it into the two sources, and with the tails off and x = 0.5 V the pair
steered both keep-alive currents to the inp side, so the diode of ib fell to
0.16 V at typical and a slot started from cutoff on the weak side. Fed to
the outputs, both diodes sit at 0.53 V between slots at typical whatever x
is.

3. Freeze
---------

With the tails off through an exposure, the pair's sources collapse, by
0.6 V at fast_hot and more for a bright pixel, whose source follows its gate
down. When the tails turn on at the freeze, the sources climb back and push
charge through the pairs' gate capacitance into every storage node. The
replica carries nine gates and is pulled down only by its 18 uA of sinks, so
it rises furthest, by 95 mV in a dark frame and 144 mV in a full-white frame
at fast_hot, and needs about 150 ns to settle again. Each pixel node rises
by up to 100 mV and settles within about 100 ns. The freeze lasts eight
clocks, so that every storage node has settled before the shutter falls.
The freeze testbench compares the frozen levels and the lowpass output of a
dark and a full-white frame after 30 ms of integration. It prints the
figures in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - replica_shift_mv
     - replica storage node 10 ns after the shutter falls, white frame less
       dark frame
   * - lowpass_error_pct
     - held lowpass output of the white frame less that of the dark frame,
       less the exact kernel applied to the nine x_i (each storage node in the
       dark frame less the same node in the white frame, 10 ns after the
       shutter falls), in percent of 1.0 V
   * - replica_freeze_step_mv
     - replica storage node 10 ns after the shutter falls less its level
       when column enable rises, white frame (for information)

The limits proposed for the project follow from the kernel error budget, in
which the reset step and droop take 0.6 % of full scale. The freeze residue
is an error of the same kind on the frozen storage nodes, so
replica_shift_mv is held within 3 mV either way, which alone gives 0.6 % on
the lowpass, whose weights sum to 16. lowpass_error_pct also holds the
path's gain error, so it is held to the specification's 4 % at every corner
and 3 % at typical, and it catches a freeze that is far too short rather
than the last few tenths.

4. Results
----------

The following table gives the input_path testbench at each corner. The
testbench drives one transconductor and one multiplier with the bias block,
and eight more transconductors at x = 0, each into a pair of diodes like the
multiplier's, put the other sixteen tails on vbt. Column enable comes through
the channel's own level shifter. Gain error is the change of the settled
current from x = 0.5 V to x = 0, referred to a 25 kOhm rppd, and the margins
are VDS less the model's VDS,sat once the slot has settled. The storage
nodes sit at the dark level of a replica pixel at the same corner (bench
notes, section 13). The figures come from `signoff sim signoff/conv.toml
input_path --schematic` on 2026-12-21, with the multiplier's 8/3.5 um units
(multiplier notes, section 6).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - dark level (V)
     - 2.158
     - 1.830
     - 2.509
   * - gain error at w = +15, -15, +1 (%)
     - +0.67, +0.69, +0.69
     - +3.00, +3.01, +3.01
     - -2.94, -2.88, -2.91
   * - settling at w = +15, -15 (ns)
     - 123.7, 112.2
     - 113.7, 105.8
     - 137.6, 129.3
   * - tail margin (V)
     - 0.280
     - 0.209
     - 0.369
   * - copy margin (V), budget 0.2
     - 0.257
     - 0.315
     - **0.182**
   * - return mirror margin (V)
     - 0.127
     - 0.190
     - 0.047
   * - diode cascode VDS (V)
     - 0.193
     - 0.261
     - 0.094
   * - vbt kick at column enable (mV), recovery (ns)
     - 17.1, 51.6
     - 11.3, 53.0
     - 24.4, 77.0

The copies keep 0.182 V at fast_hot against the headroom budget's 0.2 V
(listed in signoff/pending). Raising vcasn would give them more and take
the same from the diode cascodes, which keep 0.094 V there.

The settle testbench, with the weights changed one clock before column
enable and the freeze pulses of the sequencer's timing, settled every step
within 164.2 ns at fast_hot, 134.5 ns at slow_cold and 128.9 ns at typical
(`signoff sim signoff/conv.toml settle`, 2026-12-21, drawn multiplier with
its 8/3.5 um units and drawn summer). With the 8/2.5 um units it read
117.7 ns at fast_hot and 118.5 ns at typical, and 107.6 and 107.3 ns
before the tails were gated.

The vbt kick is a spike of about 2 ns from the hold switches' own charge,
not from the tails, and vbt_recovery_ns is the time until vbt stays within
0.1 mV of its level before the edge. The held copy does not move after the
edge.

The following table gives the freeze testbench, a dark and a full-white
frame with 30 ms of integration each, before and after the freeze was made
longer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Freeze (clocks)
     - replica_shift_mv
     - lowpass_error_pct
     - replica_freeze_step_mv
     - CPU time
   * - fast_hot
     - 2
     - +43.4
     - +4.36
     - +71.5
     - 27.0 min
   * - slow_cold
     - 2
     - +8.9
     - +5.10
     - +21.5
     - 27.8 min
   * - fast_hot
     - 8
     - -0.25
     - -3.64
     - +5.2
     - 7.4 min
   * - slow_cold
     - 8
     - -0.07
     - +3.20
     - +1.5
     - 7.6 min

Each row is one run of `signoff sim signoff/conv.toml freeze --corner CORNER`
on 2026-12-21, the two-clock rows from a stimulus written with the freeze
set to two clocks. Both simulate the drawn multiplier and summer, the
two-clock rows with every finger extracted as its own device and the
eight-clock rows with parallel fingers merged, which accounts for most of the
difference in CPU time. The two-clock rows allowed steps of up to 20 us in
the integrations and the eight-clock rows 200 us, and at eight clocks both
step limits gave the same figures to within 0.003 %. Note that lowpass_error_pct also holds the gain error of the whole
path, which at the corners is the drift of the 2/gm share (-2.8 % at
fast_hot and +3.0 % at slow_cold in the input_path testbench, which give
-3.3 % and +3.1 % of full scale at these outputs). The freeze's own part is
therefore about -0.3 % at fast_hot and +0.1 % at slow_cold once the freeze
lasts eight clocks, against +7.8 % and +1.9 % with two. The replica
figure holds the freeze alone.

5. Failures met
---------------

5.1 Gated tails kicked the tail line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut switched each tail at its drain with col_en_n, on the shared
line. At turn-on the two tails of one transconductor pulled vbt down 23 mV
through their gate charge, the line took about 150 ns to recover, and gm and
R_eff followed it. That cut then left the tails on and steered the drain
currents instead, which drew 180 uA through every exposure. With the tails
switched at their drains again and eighteen of them on the line, vbt fell
63 mV at turn-on and was still 6 mV off after 1 us at typical. An active
drive of the line rang (see the bias notes). The tails now run from held
copies of the line, and vbt moves only by the hold switches' charge.

5.2 Hold switch charge drifted the held level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without dummies, the hold switch put part of its channel charge on vbt at
each edge, the nine copies then shared a depressed vbt in the 25 ns gap
between slots, and the held level crept down from slot to slot, by 2.4 mV
over eight slots with a 2 um switch and 11 mV with an 8 um one, while the
freeze had started from a rested line. Half-size dummies on both sides of a
4 um switch cut the creep to 0.7 mV over eight slots, most of it the line
still settling after the supply ramp. A pull-up that ties each tail drain to
vdda while column enable is low makes sure the tail is fully off before the
hold switch closes.

5.3 The held level raised the gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 40/4 um tails, the held level (21 mV below vbt at typical) gave the
tails 13 % more current, and the gain error at typical rose from 0.6 % to
1.9 %. The tails are now 36/4 um, and the gain error at typical is 0.8 %.

5.4 The freeze was too short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a freeze of two clocks, the replica was still settling from the
tails' turn-on when the shutter fell, 67 mV above its level before the
freeze at fast_hot in a full-white frame after 2 clocks, and the frozen
levels of the dark and the full-white frame differed (freeze testbench,
table in section 4). The replica settles to within 0.2 mV in 6 clocks at
fast_hot and 5 clocks at slow_cold, and the pixel nodes in 4, so the freeze
is now eight clocks.

5.5 Freeze testbench: light, steps and read times
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three things went wrong in the first runs of the freeze testbench. At
fast_hot the off reset device leaks about 0.1 nA into the photodiode, so the
1.3 pA that spreads full swing over 30 ms moved the storage nodes by only
15 mV, and the white frame's light now falls in the last 20 us before the
shutter closes (1.92 nA). At slow_cold, gear stopped with a timestep too
small at 0.68 us whenever it was allowed steps of more than about 10 ns
while the bias lines came up, so a dummy source sets a breakpoint every
5 ns for the first 2 us. And $& passes a vector to meas with six
significant digits, which at 30 ms moved every read time by up to 10 ns,
onto the shutter's edge or past the converter's hold, so the testbench now
finds each level where time less the read time crosses zero.

6. Layout
---------

The transconductor is drawn by the layout script with the kit's Magic
device generators and explicit wires, in the style of the multiplier, and
built by `make build/layout/transconductor.gds`. Every device has its gate
contacts at the bottom, so its gates leave downwards and its drains and
sources upwards on Metal1 into a channel of Metal2 tracks, one track a net.
Nets that leave their channel run on Metal3 spines in the margins, and the
hold capacitor reaches its spines on Metal4. The devices have the sizes of
the schematic. The schematic lost its estimated wire loads, and its R_S was
shortened from 347.5 to 346.89 um to re-centre the drawn block's gain
(section 6.5).

6.1 Floorplan
~~~~~~~~~~~~~

The block is 82.2 um wide and 105.4 um high (8665.5 um2), as drawn in
doc/transconductor_layout.png by `make layout-png` on 2026-12-21 from the
layout of commit fa66231. Its rows are listed in the following table from the bottom.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Reason for the place
   * - substrate tie
     - vss track across the block
     - the supply track at the bottom edge
   * - R_S
     - five rppd segments of 1 by 69.16 um, 2.5 um apart, in series
     - straight under the pair, so that srca and srcb reach it on short tracks
   * - input pair
     - xpaira, xpairb, xpairb, xpaira, in units of five 10/0.6 um fingers,
       each with an outer dummy
     - one centroid for both devices, between R_S and the tail switches
   * - vdda row
     - xdumh, xhold, xdumt, xresa, xgatea, xtaila, xtailb, xgateb, xresb,
       xkeepa, xkeepb
     - hold group under the capacitor's plate links, tails matched side by
       side with their switches mirrored about the centre, keep-alive beside
       the output spines
   * - hold capacitor
     - cap_cmim 44.7 by 44.7 um
     - on top, clear of every device, plates linked at its left edge
       (vbl on TopMetal1, vss on a Metal5 tab)

Each unit of the pair lies in an n-well of its own, tied to its device's
source, with a single dummy finger on its outer side, so that the row reads
dummy, A, B, dummy, dummy, B, A, dummy. The four wells are the same
(187.8 um2 with 57.8 um of edge each) and 2.0 um apart, so both sources
carry the same well and every unit sees the same surroundings. The B wells'
ties lie under the gate channel and the A wells' ties above the drain
channel, so that the two tie tracks never cross. The second unit of each
device is wired mirrored, and each dummy has drain, gate, source and well on
its unit's source, which LVS and tools/merge_parallel.py drop.

The ports are placed as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - inp, inn
     - Metal3
     - outermost spines at the left edge
   * - ia, ib
     - Metal3
     - spines at the right edge, towards the multiplier
   * - vbt, col_en, col_en_n
     - Metal3
     - spines that run up to the top edge
   * - vdda, vss
     - Metal1
     - n-well tie under the vdda row and substrate tie along the bottom,
       both across the block

Each joint of R_S adds two contact heads of 35 Ohm, which the rppd model
takes from the device's width (280 Ohm for four joints, 0.31 % of R_S, from
a DC sweep of one 347.5 um device against five of 69.5 um at typical). The
segments are therefore drawn 69.16 um long, 345.8 um in all, which with the
joints gives the resistance of the schematic's single 346.89 um device. LVS
merges the segments and matches them to the schematic within its 1 %
tolerance, and the extracted netlist keeps all five, so every channel
testbench simulates the joints. tools/merge_parallel.py merges parallel
fingers only and leaves series resistors as they are, which is wanted here.

The spines of the left margin run, from the devices outwards, srca, srcb,
vdda, vbl, vbt, vss, col_en, col_en_n, inn and inp. The held line and the
tail line lie between the two supplies, which run up to the top edge as
shields, away from the sources, which rise when the tails turn on, and from
column enable. In the gate channel of the vdda row a vdda track parts vbt
and vbl from col_en and col_en_n (section 6.5).

6.2 Extracted figures
~~~~~~~~~~~~~~~~~~~~~

The following table gives the drawn figures of `signoff run
signoff/transconductor.toml -j 1 --out build/signoff/gm` of 2026-12-21
(commit fa66231), which ended in SIGNOFF PASS.

========================  ============
Figure                    Value
========================  ============
transconductor.area_um2   8665.5 um2
transconductor.wiring_fF  366.3 fF
========================  ============

The following table gives the extracted capacitance on each main net
(every capacitor attached to the net, so that one between two nets counts
for both) against the estimates that the schematic carried.

==========  ==============  ==============
Net         Extracted (fF)  Estimate (fF)
==========  ==============  ==============
srca        63.9            100
srcb        65.2            100
ia          24.0            10
ib          27.0            10
col_en      42.3            10
col_en_n    28.6            10
inp         31.0            none
inn         24.1            none
vbl         78.8            none
vbt         49.3            none
==========  ==============  ==============

The estimate on srca and srcb was mostly the capacitance of the pair's
n-wells to the substrate. The kit's Magic extraction rules carry no n-well
capacitance and the device models no well junction, so the extracted
netlist has none either. Each source carries two wells, 375.6 um2 with
115.6 um of edge in all. The 19 fF between inp and srca and 12 fF between
inn and srcb add to the pair's gate-source capacitance, which the source
follows. Between vbl or vbt and either enable line, and between vbl and
srcb, less than 0.8 fF is left. Magic also puts each rppd segment's body on
a node of its own (about 11 fF to vss and under 1 fF to srcb), counted in
the wiring figure.

In the extracted netlist, xdumh and xdumt, whose drain and source are one
net, carry source areas of 15.7 and 13.4 um2 with perimeters of 140 and
101 um, far more than their 2 um fingers. They add a junction on vbl, beside
its 3 pF, and on vbt. During the operating point of the input_path
testbench ngspice warns 8512 times, up to 242 times for one segment, that
an rppd segment's V(i1,c) or V(i2,c) exceeds the model's vmax. The warnings
stop before the transient starts, and the single device of the schematic
gives none.

6.3 Testbench
~~~~~~~~~~~~~

The transconductor testbench (benches/transconductor.sp) runs one
transconductor on the bias block, with a 10 uA reference through 20 MOhm.
Column enable comes through the channel's level shifter, the outputs go
into the multiplier's input on each side (the 32/3.5 um diode under its
8/0.5 um cascode and its source switch) and inn sits at the replica's dark
level of the corner. After 1 us with column enable low, the tails are on
the held line for 3 us, with x held at 0, +20 mV and -20 mV for 1 us each.
The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - r_eff_kohm
     - change of x over the change of (ia - ib)/2 between x = -20 and
       +20 mV, that is R_S + 2/gm
   * - tail_ua
     - mean of ia and ib at x = 0 with the tails on, less the keep-alive
       current
   * - keep_alive_ua
     - mean of ia and ib with column enable low
   * - held_shift_mv
     - vbl less vbt at x = 0 with the tails on

The row transconductor_r_eff holds r_eff_kohm from 88.1 to 111.0 kOhm at
every corner, the rppd sheet corners of R_S about its 99.4 kOhm design
value widened by the 1.5 % gain error allowed to one input path. The
following table gives the testbench on the schematic and on the extraction.
Every figure comes from `signoff sim signoff/transconductor.toml
transconductor --corner CORNER` of 2026-12-21 at commit fa66231, the
drawn ones from the signoff run above and the schematic ones with
`--schematic`.

.. list-table::
   :header-rows: 1

   * - Corner
     - r_eff_kohm, schematic and drawn
     - tail_ua, schematic and drawn
     - held_shift_mv, schematic and drawn
   * - typ
     - 99.03, 99.11
     - 11.01, 10.91
     - -19.5, -18.0
   * - slow_cold
     - 105.48, 105.55
     - 10.74, 10.63
     - -15.8, -14.4
   * - fast_hot
     - 94.20, 94.30
     - 11.24, 11.12
     - -25.1, -23.1

An R_S drawn 10 % short reads 90.2, 95.9 and 86.0 kOhm at typ, slow_cold
and fast_hot (schematic with l = 312.2 um in a scratch copy of each
corner's netlist), so the row fails at fast_hot. The keep-alive current is
0.56 uA at every corner.

6.4 Channel testbenches
~~~~~~~~~~~~~~~~~~~~~~~

With the layout key in signoff/conv.toml, every channel testbench simulates
nine instances of the merged extraction. `signoff sim signoff/conv.toml
input_path --corner typ --out build/sim/gm_ip` no longer runs on it,
because the input_path testbench reads the tails' VDS,sat by device name
(@n.xgm.xtaila...), and the extraction renumbers the devices. The
extracted figures below therefore come from scratch copies of the deck
that this run wrote, with the two VDS,sat probes removed and, for
slow_cold and fast_hot, the corner's model sections, temperature and
supplies put in, run by hand in ngspice on 2026-12-21 (commit fa66231).
The schematic figures at typ come from `signoff sim signoff/conv.toml
input_path --corner typ --schematic` of the same day, and those at the two
other corners from the same scratch copies of its deck. The schematic
figures are those of the former R_S of 347.5 um. The scratch copies of the
schematic read -1.39 % and +1.29 % as their worst gain errors at fast_hot
and slow_cold, where the local run of `.ci/run` on commit c358a87 read
-1.39 % and +1.32 %. The tail margin is left out, since the scratch copies
of the extraction cannot read it.

.. list-table::
   :header-rows: 1

   * - Figure, schematic / drawn
     - typ
     - slow_cold
     - fast_hot
   * - gain error at w = +15, -15, +8, -8, +1 (%)
     - +0.39, +0.40, +0.43, +0.44, +0.43 / +0.41, +0.44, +0.48, +0.49, +0.49
     - +1.26, +1.26, +1.29, +1.29, +1.29 / +1.32, +1.35, +1.38, +1.39, +1.39
     - -1.39, -1.34, -1.33, -1.30, -1.35 / -1.42, -1.37, -1.34, -1.31, -1.35
   * - settling at w = +15, -15 (ns)
     - 143.1, 104.3 / 151.5, 114.1
     - 125.5, 97.2 / 134.3, 106.2
     - 124.2, 121.9 / 136.7, 135.9
   * - vbt kick (mV)
     - 17.3 / 10.5
     - 11.4 / 7.0
     - 24.8 / 14.6
   * - vbt recovery in the first slot (ns)
     - 63.1 / 121.1
     - 41.1 / 94.6
     - 78.4 / 80.2
   * - held shift at w = +15 (mV)
     - -20.3 / -18.0
     - -16.5 / -14.7
     - -25.9 / -23.4
   * - nonlinearity at w = +15 (%)
     - 0.148 / 0.158
     - 0.109 / 0.115
     - 0.222 / 0.240
   * - supply current of the path (uA)
     - 299.5 / 296.0
     - 292.4 / 289.3
     - 305.6 / 302.5

The held level sits 1.4 to 2.5 mV closer to vbt in the drawn block, so its
tails run about 1 % below the schematic's and 2/gm is larger, which the
shorter R_S takes back. The extra capacitance on ia and ib slows the diode
nodes, and settling takes 8 to 14 ns longer.

The settle testbench with nine extracted transconductors, `signoff sim
signoff/conv.toml settle --corner typ --out build/sim/gm_settle4` of
2026-12-21 (commit fa66231), settled every step within 128.6 ns, with an
overshoot of 59.7 % of the step, against 129.4 ns and 60.1 % with the
schematic transconductor in the local run of `.ci/run` on commit c358a87.
The overshoot row stays missed, as listed in signoff/pending. The settle
testbench was not run at slow_cold or fast_hot, and the kernel, offset,
noise, power and freeze testbenches were not run on the drawn
transconductor.

6.5 Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**The snake resistor extracted as a short.** The generator's snake form of
rppd (nx 5, snake 1) drew a device 14 um long in place of five segments,
whose two ends Magic extracted as one net. R_S is drawn as straight
segments in series instead (section 6.1).

**The srcb exit shorted the top segment.** The first layout read
L = 277.12 um for R_S in LVS, four segments of 69.28 um. The Metal2 track
from the top segment's right head ran left over its own left head, which
the link to the segment below also holds. The track now rises half a pitch
above the segment before it runs to the spine.

**Column enable coupled onto the held line.** With the gate tracks in
alphabetical order, col_en_n ran beside vbl (8.5 fF), and the falling edge
pulled the held level 4.9 mV further down than in the schematic (-24.4
against -19.5 mV at typ), which raised the tail current by 3.1 % and
lowered R_eff by 0.25 %. With vbl beside vbt, the vbt spine beside the
col_en spine and col_en beside vbt in the gate channel (19.3 fF), the
rising edge kicked vbt by 152 mV in the input_path testbench (17.3 mV on
the schematic). vbl now lies beside vbt only, a vdda shield track parts vbt
from column enable in the gate channel and the supplies' spines part them
up to the top edge, which leaves under 0.3 fF between vbl or vbt and each
enable line, and a kick of 10.5 mV.

**The sources coupled onto the held line.** With the vbl spine beside the
srcb spine (2.6 fF), the sources' rise at turn-on lifted the held level.
vdda now parts the two spines (0.8 fF left), which moved the held shift in
the input_path testbench from -16.8 to -18.0 mV in the first slot at typ
and from -22.9 to -23.4 mV at fast_hot.

**The drawn block lowered the gain at fast_hot.** With R_S drawn to the
schematic's 347.5 um, the input_path testbench read -1.60 % at w = +15 at
fast_hot (scratch copy as in section 6.4, commit 60ed3b6), and -1.56 %
once the sources no longer coupled onto the held line (a working copy
before commit fa66231), outside the 1.5 % that one path is allowed,
against -1.39 % on the schematic. The second read +1.17 to +1.23 % at
slow_cold, so the drawn block moved both corners down by about 0.2 %. R_S was shortened by 0.18 % in the schematic and the
layout alike (346.89 um, segments of 69.16 um), which gives -1.42 % at
fast_hot and +1.39 % at slow_cold, and R_eff of 99.11 kOhm at typ.

6.6 Channel figures, schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table compares the channel with the transconductor and the
bias block as schematics (local .ci/run of commit c358a87) and with both
drawn and extracted (local .ci/run of commit beccc27), both on 2026-12-21
with the multiplier and the summer extracted. The kernel errors are given
for Roberts, Sobel, Laplace and lowpass in percent of full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematics
     - Extracted
   * - kernel error
     - typ
     - 0.41, 0.37, 0.49, 0.40
     - 0.44, 0.38, 0.50, 0.33
   * - kernel error
     - slow_cold
     - 0.45, 0.27, 0.38, 1.09
     - 0.47, 0.28, 0.39, 0.97
   * - kernel error
     - fast_hot
     - 1.04, 1.01, 1.26, 1.60
     - 1.15, 1.06, 1.36, 1.72
   * - settling to 1 %
     - typ, slow_cold, fast_hot
     - 129.4, 133.9, 165.1 ns
     - 128.1, 131.8, 168.8 ns
   * - offset sigma, 30 samples
     - typ
     - 9.53 mV
     - 9.45 mV
   * - model agreement
     - typ, slow_cold, fast_hot
     - 0.14, 0.08, 0.23 %
     - 0.12, 0.07, 0.18 %

Between the two runs R_S was also shortened by 0.18 % (section 6.5) and the
bias block's cascode legs were sped up (bias notes, section 5). The
largest change is the lowpass at fast_hot, 0.12 % of full scale, with one
input path's gain at -1.42 % against -1.39 %.
