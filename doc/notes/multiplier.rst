.. ---------------------------------------------------------------------------
.. multiplier.rst  design notes of the multiplier
.. ---------------------------------------------------------------------------

Multiplier design notes
=======================

The multiplier has two cascoded NMOS diodes of four 8/3.5 um units, one whose
copies pull from SUM directly and one whose copies feed a cascoded PMOS
return mirror into SUM. The sign bit swaps ia and ib between the two diodes.
Each weight bit selects its 1, 2, 4 or 8 units on both sides by closing their
source switches and moving their gates from vpark to the diode node. The
failures below were met in the input_path testbench.

1. Switched cascode gates kicked the cascode line
-------------------------------------------------

The first cut turned unselected copies off at their cascodes, switching each
cascode gate between vcasn and VSS. Selecting 15 units on both sides pulled
vcasn from 1.25 V to 0.89 V at typical, the copies' drains fell towards
triode, and the line took about 1 us to recover. In a copy of that run with
100 times the decoupling on vcasn, the slow drift of the +15 case was gone.
The cascode gates are now tied to vcasn, each copy has a source switch scaled
with it, and each diode has an always-on copy of that switch so that every
unit sees the same source drop.

2. Return mirror started from cutoff
------------------------------------

With no return copy selected, the mirror input rose to 3.23 V at typical. At
w = +8 the weak side's 11 uA then needed about 75 ns to pull it down to 2.52
V, and settle_p8_ns read 75.5 ns. A standing 2 uA now keeps the mirror on,
with an equal cascoded sink on SUM to take the mirrored current back out.
settle_p8_ns fell to 46 ns.

3. Return mirror left saturation at fast and hot
------------------------------------------------

At w = -15 and x = 0.5 V the mirror carries 58 uA. With 80/2 um devices its
drain-source voltage was 46 mV short of VDS,sat at fast_hot. The devices are
now 160/1 um, with the same area, and mirror_margin_v reads 0.14 V at
typical, 0.20 V at slow_cold and 0.06 V at fast_hot. The zero-signal offset
at \|w\| = 15 grew from -2.7 mV to -3.6 mV at fast_hot with the shorter
devices. Section 6 later gave them 2.25 times this area at the same W/L
(240/1.5 um).

4. Unselected copy gates
------------------------

A copy whose gate waits at VSS must be charged from the diode node when it is
selected. The gates therefore wait on vpark, one copy unit biased at the
nominal slot current, with the source switch open. To measure what this
gains, the fast_hot deck was run once more with the multiplier's vpark pin
tied to VSS, every other part unchanged. The following table gives the
settling of the SUM current to 1 % of its final value after column enable,
for a weight set 25 ns before column enable rises, at x = 0.5 V.

.. list-table::
   :header-rows: 1

   * - Weight change
     - Gates on vpark
     - Gates at VSS
   * - 0 to +8
     - 50 ns
     - 69 ns
   * - 0 to +15
     - 65 ns
     - 109 ns
   * - 0 to -8
     - 26 ns
     - 62 ns
   * - 0 to -15
     - 56 ns
     - 106 ns

5. Layout
---------

The multiplier is drawn by a Magic script from the kit's device generators
and explicit wires. Every device has its gate contacts at the bottom, so its
gates leave downwards and its drains and sources upwards on Metal1 into a
channel of Metal2 tracks, one track a net. Nets that leave their channel run
on Metal3 spines in a margin left of the devices, and the decoupling
capacitors reach their spines on Metal4. The cell is 156.8 um by 184.6 um
(28948 um^2) since the longer units of section 6; it was 136.8 um by
164.2 um (22458 um^2) before.

5.1 Floorplan
~~~~~~~~~~~~~

The rows are listed in the following table from the bottom. In each array
a p-substrate tie runs under the switches and another between the mirrors
and the cascodes, and one more runs over the standby row. N-well ties run
along both edges of the PMOS well and above each of the return mirror's two
rows. The kit's rules LU.a and LU.b ask for a tie within 20 um of every
part of a P+ or N+ diffusion. A KLayout region script, run once on the
GDS that `make layout` drew at commit f5c7543 and not kept in the project,
put the farthest part of an NMOS, the lower left corner of each mirror
row, 15.2 um from a substrate tie and found every part of every PMOS
within 20 um of a well tie. Under LU.b the kit's deck as signoff runs it
flags only an N+ diffusion that has no part within 20 um of a substrate
tie, so a passing LU.b does not show this distance.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Reason for the place
   * - return array
     - switch, mirror and cascode of each return unit, in columns
     - next to the gate select row, which keeps gr and gr0 to gr3 short
   * - gate select and park
     - xrgs, xrgp, xdgs and xdgp of each bit
     - between the arrays, so that each gate line reaches its own array
   * - inverters and steering
     - coefficient inverters (NMOS), sign steering
     - beside the diode lines and the ia and ib spines
   * - direct array
     - switch, mirror and cascode of each direct unit, in columns
     - next to the return mirror, which keeps SUM short
   * - standby
     - xrsb, xrsbc, xssb, xssbc
     - under the return mirror, on SUM and ret
   * - n-well
     - coefficient inverters (PMOS), return mirror, its cascodes
     - one well for all PMOS

Each array is one row of 21 units, a unit being the mirror device (8/3.5 um)
with its own source switch (4/0.45 um) below it and its own cascode
(2/0.5 um) above it. The units of one group are wired in parallel, so the
drawn netlist has the schematic's devices. The following table gives the
order of the mirror devices from left to right (d a diode unit, 0 to 3 a
unit of copy 0 to 3), which puts the centroid of every group at the centre
of the row. The end units are dummies with gate, drain and source on VSS.

.. list-table::
   :header-rows: 1

   * - Position
     - 0
     - 1 to 9
     - 10
     - 11 to 19
     - 20
   * - Unit
     - dummy
     - 2 3 d 3 2 3 d 3 1
     - 0
     - 1 3 d 3 2 3 d 3 2
     - dummy

The return mirror is 24 two-finger units of 10/1.5 um in two rows, ordered
ABBA ABBA ABBA in the first and BAAB BAAB BAAB in the second (A the input
device xrmi, B the output device xrmo), and its cascodes
are 8 such units ordered ABBA ABBA. Every unit has its drain in the middle,
shared by both fingers. SUM has the innermost spine, between the VSS and
VDDA spines, and an empty track on each side in every channel, while the
coefficient lines have the outermost spines.

5.2 Area and capacitance
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from `signoff run signoff/multiplier.toml` on
2026-12-24 at commit f5c7543, with the units of section 6 and the ties of
section 5.1, which ended in SIGNOFF PASS, and from `make extracted` on the
same layout. The area (multiplier.area_um2) is 28948 um^2 and the wiring
capacitance (multiplier.wiring_fF) is 2034.5 fF; the layout of section 5.1
before the longer units had 22458 um^2 and 1739 fF. The following table
gives the wiring capacitance of the pins that the neighbouring blocks see,
summed over every capacitor on the net in the extracted netlist, and the
whole load on SUM, wiring and junctions, which the multiplier bench reads
from the current into SUM at 1 MHz at w = +15 and full input.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Largest share
     - Whole load, typ / slow_cold / fast_hot
   * - SUM
     - 47.3 fF
     - 12.6 fF to VDDA, 10.0 fF to VSS
     - 115.1 / 116.5 / 113.8 fF
   * - ia
     - 7.1 fF
     - 3.0 fF to gr, 2.8 fF to ib
     -
   * - ib
     - 7.1 fF
     - 2.8 fF to ia, 2.2 fF to s_n
     -

Nine drawn multipliers put about 1.04 pF on the summing node at typical
and 1.05 pF at slow_cold (0.92 pF before section 6), which the summer bench
carries.

5.3 Weight error
~~~~~~~~~~~~~~~~

The row weight_error of the multiplier's own configuration holds the
multiplier alone at full input (5 uA a side on 10.5 uA). At each w from -15
to -1 and 1 to 15 the bench takes the SUM current at zero and at full input.
The figure is the largest deviation of its change from w times the ideal
unit, a quarter of the change in the input difference, in percent of that
ideal at \|w\| = 15. The limit of 0.35 % is half of the 0.7 % that section 4
of Architecture of the 3x3 convolution channel gives binary weight and copy
mismatch in the kernel error budget, which leaves about 0.6 % in RSS to
mismatch.

The zero-input current is left out of the figure and printed apart as
residue_pct. It is the return mirror's ratio error times the common-mode
current, which belongs to the budget's 0.5 % for return-mirror and
common-mode residue and shows as offset. A first version of the bench, which
took the deviation of the full-input current itself, read 0.65 % at w = -15
at fast_hot on the schematic, mostly this residue. The following table gives
both figures from the sign-off run of section 5.2, on the extracted layout
(before section 6 they read 0.154, 0.110 and 0.252 % for the weight error).

.. list-table::
   :header-rows: 1

   * - Corner
     - weight_error_pct
     - residue_pct
   * - typ
     - 0.108
     - 0.151
   * - slow_cold
     - 0.073
     - 0.104
   * - fast_hot
     - 0.211
     - 0.324

Extraction moves the figure by less than 0.001 % at every corner, because
the extraction holds capacitance only and the bench is DC.

5.4 Failures met in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. The first DRC run found the n-well 0.2 um past its tie diffusion against
   the 0.62 um that NW.e1 asks inside thick oxide. The well now reaches
   0.7 um past both ties.
2. The same run found Metal2 pads of 0.3 by 0.3 um where each tie's Metal1
   steps up to its spine, under the 0.144 um^2 of M2.d. The pads are now
   0.3 by 0.6 um.
3. LVS refused the schematic while it held the estimated wire loads, which
   are ideal elements. They are gone, and the extraction carries the wiring.
4. The first floorplan put the direct array under the return array and the
   ports' spines in pin order. SUM then had 83 fF of wiring, with 15.2 fF to
   the sign line s beside its spine and 11.5 fF to gd. The direct array
   moved next to the return mirror, SUM's spine moved between the supply
   spines with the coefficient lines outermost, and SUM got an empty track
   on each side. Its wiring fell to 43.5 fF. Putting the drain of every
   return mirror and cascode unit in the middle took it to 40.2 fF and the
   whole load on SUM from 114.8 fF to 101.7 fF at typical.
5. Operating points of the extracted netlist took 400 to 600 Newton
   iterations each from zero, 60 to 120 s of CPU a corner for 60 of them,
   and at slow_cold some failed on the schematic until a 1 TOhm shunt was
   put on every node. The
   bench now sweeps the input from zero to full in one DC sweep at each
   weight and starts from node hints that follow the corner, which brings it
   to 6 to 7 s a corner with no shunt and no change in the figure.
6. With the return mirror grown to 24 units for section 6, its one row ran
   past the n-well and the other rows (seen in the PNG before any check).
   It is now two rows of 12 units, ABBA and BAAB.
7. The first DRC run of the two-row mirror found 24 of LU.a, PMOS
   diffusion more than 20 um from an n-well tie, in the upper row. An
   n-well tie now follows each of the two rows, and `signoff run
   signoff/multiplier.toml` of 2026-12-21 ended in SIGNOFF PASS.
8. A DRC run outside signoff on the GDS of commit ef3a62c found 21 parts
   of N+ diffusion, the middle of each mirror device of the direct array,
   20.4 um from both of the array's substrate ties, which then ran under
   the switches and over the cascodes. The empty tracks beside SUM made
   that array 1.2 um taller than the return array. Signoff's LU.b passed
   it, because it flags only a diffusion with no part within 20 um. The
   upper tie of each array now runs between the mirrors and the cascodes
   (section 5.1).

6. Offset from the common-mode current
--------------------------------------

The channel's offset row (Laplace kernel, 30 fixed-seed mismatch samples at
typical) read 12.50 mV in the local .ci/run of commit e2acd24, against the
specification's 12 mV. Its cause is the multiplier. Each input carries
10.5 uA of common-mode current on ia and ib, and the direct and return
paths' ratio error multiplies it into SUM at every weight, while the offset
budget of Architecture of the 3x3 convolution channel, section 4, gave the
multiplier 5 mV input-referred. Two studies on 2026-12-21 located it,
each with fixed seeds and the kit's mismatch models at typical:

- The whole channel at its DC operating point in the Laplace slot (pixels
  at reset, column enable high), 20 seeds, with mismatch switched off
  (mm_ok=0) in every block but one: the multiplier alone gave 10.7 mV,
  the transconductors 2.3 mV and the pixels 3.0 mV, against 14.4 mV with
  every block.
- One multiplier with 10.5 uA into each input pin and SUM held at 1.2 V, 40
  seeds, with mismatch in one group of devices at a time. At w = 8 the SUM
  current's sigma was 470 nA: the diodes 302 nA, the return mirror
  256 nA, the copies 188 nA and the two standby sinks 84 nA. At w = 1 it
  was 135 nA, and the standby sinks add their 84 nA in every multiplier
  whatever its weight.

The mirrors ran at a high gm/ID (units of 8/2.5 um, return mirror 160/1 um
in weak inversion), and the standby sinks were single 2/2 um vbn units.
The fix gives each a lower current mismatch. The return mirror keeps its
margin; the copies' margin at ff, 125 C and VDDA 3.0 V, a crossing, fell
from 0.194 V to 0.173 V (input_path on the schematic), against the 0.2 V of
the headroom budget, and stays listed:

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
     - Reason
   * - diode and copy units
     - 8/2.5 um
     - 8/3.5 um
     - 1.4 times the area at a lower gm/ID; 5 um cut the offset more but the
       settle bench read 172.6 ns at typical on the schematic
   * - return mirror
     - 160/1 um
     - 240/1.5 um
     - 2.25 times the area at the same W/L, so its saturation margin stays;
       240/2 um with W/L 120 left -0.0002 V of margin at ff, 125 C, 3.0 V
   * - standby sinks
     - 2/2 um
     - 6/6 um
     - the vbn unit's W/L at nine times the area
   * - vpark diode (bias block)
     - 32/2.5 um
     - 32/3.5 um
     - four copy units, as before

The single-multiplier sigma fell from 606 nA to 406 nA summed over the
Laplace weights (one w = 8 and eight w = 1). On the schematic at typical
the settle bench read 117.1 ns against 103.0 ns before, and the multiplier
bench's weight error 0.212 % at fast_hot. `signoff sim signoff/conv.toml
offset --samples 30` with the multiplier drawn and extracted then read
9.58 mV (mean -4.34 mV). The first cut's 9.35 mV was read with the same
multiplier as the 12.50 mV: the draws of 30 samples differ with the
netlist, and a 30-sample sigma varies by about 13 % from draw to draw.
