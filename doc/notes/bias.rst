.. ---------------------------------------------------------------------------
.. bias.rst  design notes of the bias block
.. ---------------------------------------------------------------------------

Bias design notes
=================

The bias block takes the 10 uA reference into five vbn units and mirrors it
into vbp, the tail line vbt, the two cascode lines and the parking line
vpark. The tail line runs 20 uA into a diode of two tail units, because it
also charges the nine held copies of the line in the transconductors (27 pF
in all) between slots and after power-up. Each cascode line is set by 16 uA
through an rppd resistor with a replica cascode stacked on it, so the voltage
across the mirror devices follows the resistor and not the threshold. Every
line has its own cap_cmim decoupling. The failures of sections 1 to 4 were
met in the input_path testbench and in a check deck of nine transconductors
on the bias block, and that of section 5 in the bias testbench.

1. Copy headroom at fast and hot
--------------------------------

With 210 kOhm in the vcasn leg (0.42 V under the cascodes at typical), the
multiplier copies' drains sat only 0.19 V above VDS,sat at fast_hot, where
rppd is 10 % low, against the 0.2 V that the headroom budget requires. The
resistor is now 225 kOhm (0.45 V at typical), and copy_margin_v reads 0.22 V
at fast_hot. The diode cascodes then run with 63 mV across them at fast_hot,
out of saturation, which moved the gain by 0.04 %.

2. Cascode and parking lines slow to start
------------------------------------------

From a supply ramp at slow_cold, vcasn was still at 0.5 to 0.9 V 3 us after
the ramp, because 2 uA charged about 5.5 pF of decoupling in the bias block
and the nine multipliers, and vpark was similarly slow. The settle testbench
read a lowpass output near 2.9 V in its first frame. Both legs now run at
four times the current with four times the device width, and the vcasn
resistor is a quarter as long (110 um, 0.45 V at 8 uA), so the levels are
unchanged and the lines come up within about 1 us. The settle testbench at
slow_cold then settled every step within 88 ns.

3. Tail line slow to charge the held copies
-------------------------------------------

Once the tails were gated, each transconductor got a held copy of vbt on
its own hold capacitor (see the transconductor notes). On the 4 uA leg, whose
diode has a gm of about 24 uS, the nine copies made the line a 0.3 us to
2 us time constant, and in a check deck of nine transconductors at typical
vbt was still 0.3 V low 2 us after a supply ramp. The leg now runs 20 uA
into two tail units (80/4 um) from ten vbn units, which gives about 0.25 us
on 29 pF. In the same deck vbt was then 4 mV low 1.5 us after the ramp and
0.8 mV low at 2 us, and the held copies followed it within 0.1 mV. The leg
costs 16 uA more than before, against the 180 uA that the gated tails no
longer draw through an exposure.

4. An active drive of the tail line rang
----------------------------------------

Before the held copies, vbt was driven by a flipped voltage follower (a
common-gate PMOS sensing the line into a current-source load, and a PMOS
pull-up from that node), sized for the 0.6 pC that eighteen tails move at
their drains. With 9 pF on the line it rang (a 66 mV dip at turn-on was
followed by a 42 mV overshoot) and its pull-down slewed on the 10 uA bias,
and damping the high-impedance node slowed the first 40 mV of recovery to
20 ns or more. The tails' charge is now kept off the line instead.

5. Cascode lines slow after a supply ramp
-----------------------------------------

The bias testbench (section 6.3) reads every line 1.5 us into a run that
starts with a 100 ns supply ramp, when the sequencer of the kernel deck
enters its first frame. With the 2 uA vcasp leg (175 kOhm and an 8/1 um
diode) vcasp was still 360 mV above its level at typ, 482 mV at slow_cold
and 255 mV at fast_hot. The decoupling capacitor and the cascode gates of
the nine return mirrors (about 4 pF) start at VDDA, and the 2 uA sink
pulled them down in about 1 us before the leg's 0.2 MOhm settled them with
a time constant near 0.8 us. The 8 uA vcasn leg read 3.4, 6.8 and 2.4 mV.
These figures come from `signoff sim signoff/bias.toml bias --schematic`
with the testbench of commit 5245ca9 on the bias schematic of commit
c38aad1 without its wire loads, on 2026-12-21.

The vcasp leg now runs 16 uA, with eight times the diode width (64/1 um)
and the sink (8 vbn units) and an eighth of the resistor, and the vcasn leg
runs 16 uA with twice the source and diode width and half the resistor.
Both resistors are a little short of the scaled length (42.5 um against
42.75 um and 54.9 um against 55 um) so that their 70 Ohm contacts keep the
same drop, and the settled levels moved by at most 0.4 mV at every corner.
The bias block draws about 22 uA more (81 uA in the input_path testbench at
typ), which is 73 uW of the channel's power.

6. Layout
---------

The bias block is drawn by the layout script with the kit's Magic device
generators and explicit wires, in the style of the multiplier, and built by
`make build/layout/bias.gds`. Every device has its gate contacts at the
bottom, so its gates leave downwards and its drains and sources upwards on
Metal1 into a channel of Metal2 tracks, one track a net. Every net runs on a
Metal3 spine in a margin left of the devices, and the decoupling capacitors
reach their spines on Metal4. The devices have the sizes of the schematic of
section 5.

6.1 Floorplan
~~~~~~~~~~~~~

The block is 187.8 um wide and 98.1 um high. The rows are listed in the
following table from the bottom. Substrate ties run under and over each
NMOS row, and n-well ties along both edges of each PMOS row.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Reason for the place
   * - resistors
     - xrcasp (0.5/42.5 um), xrcasn (0.5/54.9 um), xrfilt (0.5/40 um)
     - one straight rppd each, both ends next to the spines
   * - vbn mirror
     - xref, xsnkt, xsnkp, xsnkc as 25 units of 2/2 um
     - one row of equal units for the whole mirror
   * - NMOS diodes
     - xdiopk (4 fingers of 8/3.5 um), xdiocn (8 fingers of 1.5/0.5 um)
     - each between shorted dummies of its own size
   * - vbp mirror
     - xsrcn, xdiop, xsrcpk
     - the diode between its two sources, in one n-well with the next row
   * - tail and vcasp diodes
     - xdiot (8 fingers of 10/4 um), xdiocp (8 fingers of 8/1 um)
     - the tail diode between dummies of its own size

The vbn mirror row holds 5 reference units (r), 10 vbt sink units (t), 2
vbp sink units (p) and 8 vcasp sink units (c) in the order t c t r c t p c t
r c t, r, and the same twelve mirrored, so that every group has its
centroid on the middle reference unit. A shorted dummy ends the row on each
side. The end dummies of every row have drain, source and gate on their own
rail and are dropped by LVS and by the finger merge.

Each resistor is one straight segment whose left terminal meets its spine
and whose right terminal comes back on a Metal2 track 1 um above the
segment. The six capacitors stand in two columns right of the devices,
vbn (36 um), vbp and vcasp (26 um) on the left and vbt (36 um), vcasn and
vpark (26 um) on the right. The right column's Metal4 links run 10 um from
each centre and the left column's 4 um, so that they pass each other's via
stacks. The spines run from the devices outwards in the order vss, vdda,
ncas, pcas, ibias, vbn, vbp, vbt, vcasn, vcasp and vpark, so the output
lines are outermost. The nine ports are labelled on Metal3 where their
spines leave the top edge, which faces the channel.

6.2 Extracted figures
~~~~~~~~~~~~~~~~~~~~~

The following table gives the drawn figures of `signoff run
signoff/bias.toml --out build/signoff/bias` at commit 5245ca9 of
2026-12-21, which ended in SIGNOFF PASS with zero DRC errors and 20 devices
and 9 ports matched by LVS.

========================  ============
Figure                    Value
========================  ============
bias.area_um2             18424 um2
bias.wiring_fF            659.8 fF
========================  ============

The following table gives the wiring capacitance attached to each line in
the extracted netlist of that run, where a capacitor between two nets counts
for both, against the estimate to VSS that the schematic carried before it
was drawn. Each line carries 1.0 or 1.9 pF of its own decoupling and several
pF of gates and capacitors in the channel, so the wiring is a few percent of
its load.

=========  ==========  ==========  ======================================
Line       Extracted   Estimate    Largest shares
=========  ==========  ==========  ======================================
vbn        102.6 fF    100 fF      55.9 fF to vss, 27.9 fF to ibias
vbp        94.9 fF     50 fF       23.9 fF to vdda, 23.5 fF to vbt
vbt        162.7 fF    100 fF      50.8 fF to vdda, 35.0 fF to vss
vcasn      78.0 fF     100 fF      22.4 fF to vss, 12.7 fF to vbt
vcasp      136.4 fF    100 fF      37.6 fF to vdda, 36.1 fF to vss
vpark      76.0 fF     100 fF      43.3 fF to vss, 14.1 fF to vcasp
ibias      68.8 fF     none        27.9 fF to vbn, 14.2 fF to vss
=========  ==========  ==========  ======================================

Magic puts the capacitance of each rppd body (5.9 to 7.8 fF) on a node of
its own, which connects to nothing else and is counted in the wiring
figure, as in the summer.

6.3 Start-up testbench
~~~~~~~~~~~~~~~~~~~~~~

The bias testbench ramps VDDA over 100 ns, with the 10 uA reference
rising with it from a source on VDDA (20 MOhm in parallel), and loads every
line as the channel does between slots: nine transconductor instances with
column enable low, so that each hold switch connects its 3 pF copy and the
gated tails to vbt and the keep-alive currents flow, nine multiplier
instances at weight zero with SUM held at 1.2 V through 1 kOhm, the pixel
and replica sinks on vbn, and the summer's tail and output source on vbp.
It prints each line's level, taken as the mean over 11 to 12 us, its
deviation from that level at 1.5 us, the time from which it stays within
3 mV, and the largest deviation as start_error_mv. The row
bias_start_error holds it to 3 mV at every corner. 3 mV on vbt moves every
10 uA tail by about 2 % (2 dV/Vov with Vov near 0.3 V) and the kernel gain
by about 0.2 % through the 2/gm share of R_eff (about 10 %), which is the
settling residue at the sampling instant that the kernel error budget of
Architecture of the 3x3 convolution channel, section 4, allows. The
cascode and parking lines are held to the same figure, although the copies
and their diodes share them.

The following table gives the deviation of each line at 1.5 us on the
extracted bias block, from `signoff sim signoff/bias.toml bias` at commit
efed0f2 of 2026-12-22. The last column is the time into the run from which
every line stays within 3 mV. The row fails at every corner and is listed
in signoff/pending.

===========  =====  =====  =====  =====  =====  =====  ==========
Corner       vbn    vbp    vbt    vcasn  vcasp  vpark  Within
             (mV)   (mV)   (mV)   (mV)   (mV)   (mV)   3 mV (us)
===========  =====  =====  =====  =====  =====  =====  ==========
typ          3.2    9.8    9.8    64.0   53.6   202.5  2.12
slow_cold    9.3    18.3   10.7   241.1  149.5  418.3  2.38
fast_hot     1.1    4.3    9.5    11.4   17.0   43.3   1.90
===========  =====  =====  =====  =====  =====  =====  ==========

The settled levels at typ are vbn 0.792 V, vbp 2.265 V, vbt 2.373 V,
vcasn 1.276 V, vcasp 2.016 V and vpark 0.730 V. The parking line is the
slowest at every corner but fast_hot, where vbt comes within 3 mV last
(1.90 us against 1.86 us). It carries the parked copy gates and the
0.5 pF decoupler of each of the nine multipliers besides its own 1 pF,
and only its 10.4/2 um vbp copy, about 10 uA, charges them. No row of the
specification sets a start-up time.

6.4 Channel testbenches
~~~~~~~~~~~~~~~~~~~~~~~

In signoff/conv.toml the bias block has its layout and extracted keys, so
every channel testbench simulates build/extracted/bias_merged.spice, the
extraction with parallel fingers merged. The summer and multiplier
testbenches include the bias schematic themselves, and signoff replaces
that copy with the extraction. The following table compares the summer and
input_path testbenches at typ with every drawn block extracted and with
every block as a schematic (`--schematic`), from `signoff sim
signoff/conv.toml summer|input_path --corner typ` at commit 3a24922 of
2026-12-21. The kernel testbench was not run.

================================  ============  ============
Figure at typ                     Extracted     Schematic
================================  ============  ============
summer phase margin (deg)         88.6          93.8
summer unity gain (MHz)           20.7 to 22.0  28.8 to 32.3
summer nonlinearity at 3.0 V (%)  0.0012        0.0013
path gain error, worst (%)        +0.459        +0.459
path gain error, w = +15 (%)      +0.395        +0.408
path settling, w = +15 (ns)       178.6         169.4
path offset, w = +15 (mV)         -0.90         -1.02
vbt kick at column enable (mV)    16.9          17.6
bias supply current (uA)          81.3          81.3
================================  ============  ============

The extracted phase margin is the 88.6 deg that the README gives at typ for
the channel before the bias block was drawn, so the extracted bias moves
nothing there, and the difference from the schematic column comes from the
extracted summer and multipliers. In the input_path testbench the gain
errors of the two columns agree within 0.02 %, and the extraction moves the
settling at w = +15 by 9 ns and the vbt kick by 0.7 mV, which the extracted
multiplier load shares with the extracted bias.

The same testbench with the bias schematic of commit c38aad1 (section 5,
without its wire loads, `--schematic`) read a worst gain error of +0.461 %,
169.6 ns of settling at w = +15 and a bias supply current of 57.8 uA. The
faster cascode legs therefore cost 23.5 uA and move the path by less than
0.01 % of gain and 0.2 ns of settling.

Two more channel testbenches were run at typ with the extracted bias block,
`signoff sim signoff/conv.toml power|settle --corner typ` at commit 5e5309e
of 2026-12-21. The power testbench read 2.151 mW with all blocks on and
1.138 mW while integrating, against the 2.08 and 1.06 mW that the README
gives from before the bias block was drawn, which is the 23.5 uA of the
faster cascode legs. The settle testbench read 129.0 ns of settling and an
overshoot of 59.8 %, against 129.4 ns and 60.1 % in the README. The other
channel testbenches, the kernel testbench among them, and every corner but
typ were not run.

6.5 Simulation cost
~~~~~~~~~~~~~~~~~~~

The merged extraction has the schematic's 20 devices and 71 wiring
capacitors, where the schematic had 6 estimated loads, so it adds little to
any channel deck. The kernel command was not run with it, so what it adds
there is not measured. The bias configuration itself took 70 s of wall time
and 2.1 CPU minutes for DRC, LVS, extraction and the three corners of its
testbench (`signoff run signoff/bias.toml -j 2`). CI runs every short
configuration on a core of its own beside the channel's, so the channel's
run has five cores where it had six.

6.6 Failures met in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DRC and LVS passed at the first run of the first cut, whose wiring had one
flaw.

1. The first cut drew the 342 um vcasp resistor as six 57 um segments and
   the 110 um vcasn and 40 um filter resistors as two each, joined by
   Metal2, which passed LVS because series resistors are merged. Each joint adds two 70 Ohm
   contacts that the schematic's single device does not have, and the
   extracted vcasp sat 2.1 mV below the schematic's at typ. With the
   shorter resistors of section 5 every resistor is one straight segment,
   and the two netlists agree within 0.02 mV.
