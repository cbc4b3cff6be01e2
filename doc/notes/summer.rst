Summer design notes
===================

The summer is a Miller two-stage amplifier with a PMOS input pair, 25 kOhm
rppd feedback and a 0.32 pF cap_cmim across it. The failures below were met
while sizing it, in design runs of the cell with a 0.5 pF summing node and the
converter model on its output.

1. Positive feedback in the first draft
---------------------------------------

The first operating point put OUT and SUM at VDDA. SUM drove the input device
on the output side of the NMOS mirror, which makes it the non-inverting input
once the inverting output stage follows. SUM now drives the diode side of the
mirror, and the operating point at typical settled at 1.200 V.

2. Phase margin short with a plain nulling resistor
---------------------------------------------------

With about 2 kOhm in series with the Miller capacitor the loop had 53 degrees
at typical and less at 125 C, because the second pole sits close to the
unity-gain frequency with the 1 pF converter load. The series resistor was
raised until its left-half-plane zero came near the unity-gain frequency,
and the Miller capacitor was raised to 0.6 pF. The summer bench now reads
at least 70.5 degrees at fast_hot, at 3.0 V and 3.6 V, over the whole output
range.

3. Slow settling after slewing at fast and hot
----------------------------------------------

With a 20 uA tail, a 40 uA input step with a 5 ns edge took 67 ns (rising)
and 72 ns (falling) to settle to 1 % at fast_hot, because the first stage
slewed and the output overshot by about 150 mV. The tail was raised to
40 uA, which lowers the gm/ID of the pair and keeps the slew rate up for the
same unity-gain frequency. The same step now settles in 57 to 64 ns at
fast_hot and in 65 to 83 ns at the other corners, where the output stage
limits the rising slew. When the input rises with a 12 ns time constant, as
the multiplier diode node does, the 1 V rising step shows no overshoot
beyond the 10 mV band at any corner.

4. Offset over its share
------------------------

With a 20 um2 input pair and 18 um2 mirror devices, 30 samples of MOS
mismatch at typical gave an output offset sigma of 2.9 mV, close to the
3 mV share. The pair was enlarged to 40 um2 and the mirror to 32 um2 per
side, and the same 30 samples gave 1.8 mV. The mirror W/L was chosen so that its VGS at 20 uA
equals that of the output driver at 120 uA, which took the systematic offset
from 1.6 mV to under 0.2 mV.

5. Loop gain cannot be opened outside the cell
----------------------------------------------

R_F, C_F and the inverting gate all sit on one net inside the cell, so a
testbench cannot insert a break. The summer bench derives the loop gain from
the closed-loop response to VZERO. On a copy of the cell with a Middlebrook
break at the inverting gate, this reads 2 to 5 degrees high at every corner
(for example 71.9 against 68.7 degrees at fast_hot with OUT at 2.4 V), because
the pair couples VZERO into SUM through its gate capacitance.

6. Hold step of the converter model
-----------------------------------

The first converter model had a 4 um NMOS and an 8 um PMOS in its track
switch. At the rising edge of sample their channel charge moved the held value
by -10.3 to +6.9 mV over a 0.7 to 2.2 V output across the corners, which is
read as kernel error. Halving both devices brought the step to -4.8 to
+3.4 mV. The on-resistance rose to at most 2.5 kOhm at slow_cold, which
delays the 1 % settling of a full-scale step by about 1 ns.

7. Layout
---------

The summer is drawn by the layout script with the kit's Magic device
generators and built by `make build/layout/summer.gds`. Its devices have the
sizes of the schematic, whose only change is that the estimated wire loads
were removed.

7.1 Floorplan
~~~~~~~~~~~~~

The block is 102.8 um wide and 44.1 um high. A row of PMOS devices in one
n-well runs along the top, with the input pair at the left, the tail beside
it to keep the tail node small, and the twelve-finger output source at the
right. Each pair device is split into two 2-finger units, placed as dummy,
xinn, xinp, xinp, xinn, dummy, so that both devices share one centroid. SUM
is picked up by a Metal3 bus above the row and VZERO by one below it.

The NMOS row holds the mirror straight under the pair, so that n1 and n2
drop on short Metal4 lines, and the output driver under the source. The
mirror uses the same order with single-finger units, and the second unit of
each device is wired mirrored, so that the drains sit symmetrically about
the centre. Every dummy has drain, source and gate on its own rail (VDDA or
VSS) and is dropped by LVS. The n-well tie runs along the top of the PMOS row
and the substrate tie under the NMOS row, so no transistor is more than
13 um from a tie.

C_F and C_C sit at the right edge next to OUT and leave their top plates on
TopMetal1. R_F runs straight along the bottom across the whole width, from
SUM at its left end to OUT at its right end, and R_Z lies under it, from n2
to the top plate of C_C. Source and drain tracks run on Metal3 across the
devices, and the nets between the rows run on Metal4.

7.2 Extracted figures
~~~~~~~~~~~~~~~~~~~~~

The following table gives the drawn figures of `signoff run
signoff/summer.toml` of 2026-12-20, which ended in SIGNOFF PASS.

========================  ============
Figure                    Value
========================  ============
summer.area_um2           4532.6 um2
summer.wiring_fF          189.6 fF
========================  ============

The wiring figure adds every extracted capacitor once. The following table
gives the capacitance attached to each net, where a capacitor between two
nets counts for both. The schematic estimated 10 fF on tail, n1 and n2 and
20 fF on OUT, about half of what was extracted.

=========  ========  =========  ========
Net        fF        Net        fF
=========  ========  =========  ========
vss        78.9      sum        22.7
vdda       73.1      tail       20.3
vbp        61.8      n2         18.1
out        39.9      vzero      9.3
n1         23.5      ccm        6.9
=========  ========  =========  ========

Magic also puts the capacitance of each rppd body (17.6 fF for R_F and
7.2 fF for R_Z) on a node of its own, which connects to nothing else and is
counted in the wiring figure. It settles at 0 V and couples less than 0.3 fF
into OUT and SUM.

The following table gives the summer testbench on the extracted netlist at
each corner, with C_F of 0.45 pF and SUM loaded by nine extracted
multipliers (0.915 pF, section 8). The phase margin is given at mid-scale
and, in the next column, the least over mid-scale and both ends of the
output range. Every figure comes from `signoff sim signoff/summer.toml summer
--corner CORNER` of 2026-12-20, which also runs each corner at 3.0 V.

=========  =========  =========  ==========  ==============  ==============
Corner     PM (deg)   Least PM   Unity gain  Nonlinearity    Nonlinearity
                      (deg)      (MHz)       (%)             at 3.0 V (%)
=========  =========  =========  ==========  ==============  ==============
typ        89.7       82.0       21.2        0.0012          0.0013
slow_cold  101.4      94.0       23.6        0.00077         0.00077
fast_hot   77.0       68.1       19.4        0.0025          0.0027
=========  =========  =========  ==========  ==============  ==============

The least margin is at fast_hot with OUT at an end of its range. The
planted fault that halves C_C in the schematic and the layout script alike
is caught by `signoff run signoff/summer.toml` of the same day, at
56.4 deg at fast_hot.

7.3 Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**No EXTBlock over the resistors.** The first trial with an rppd showed no
EXTBlock in the GDS that Magic writes. Magic's GDS input rules, which the
extraction uses, take an rppd body only where EXTBlock covers it, and the DRC
deck needs it too. The layout script now adds EXTBlock over each resistor's
pSD, as the kit's PCell draws it, and writes summer.gds only when that step
has run, so a failure leaves no GDS behind.

**Latch-up rule on the first trial.** One PMOS with no well tie failed
LU.a, which asks for an n-well tie within 20 um of every p+ diffusion. The
PMOS row now has a tie along its top and the NMOS row a substrate tie below
it.

**N-well enclosure of the tie.** The first full layout failed NW.e1 twice,
because the thick-oxide n-well tie ended 0.6 um from the well edge against
0.62 um. The tie was shortened by 0.2 um at each end.

**Metal2 area at the driver gates.** The generator gives each 0.5 um gate of
xdrv a Metal2 pad of 0.28 by 0.29 um (0.081 um2 against 0.144 um2). The four
unused bottom pads failed M2.d. Every driver gate pad is now lengthened
outwards to 0.59 um, which also gives the Via2 on the top pads its
enclosure.

8. Phase margin with the drawn multipliers
------------------------------------------

Once the multiplier was drawn, its extracted netlist put 101.7 fF on SUM at
typical (sum_capacitance_ff of the multiplier testbench), so nine of them
load SUM with 0.915 pF in place of the 0.5 pF estimate. With that load the
summer testbench read 59.7 deg at fast_hot (`signoff sim signoff/conv.toml
summer --corner fast_hot`, 2026-12-20), below the specification's 60 deg.
The pole that R_F makes with SUM's capacitance had moved down while the zero
of R_F and C_F stayed at 20 MHz. C_F was raised from 0.32 pF (14.6 um
square) to 0.45 pF (17.3 um square), in the schematic and the layout script
alike, which gives 68.1 deg, and 0.57 pF gave 74.7 deg in the same trial.
The smaller step was kept because C_F also sets the closed-loop pole, now
near 14 MHz, which the settling row pays for.

The multiplier was later redrawn with longer units (multiplier notes,
section 6), and its extracted netlist put 115.8 fF on SUM at typical and
117.1 fF at slow_cold. The summer testbench now loads SUM with nine of the
larger, 1.054 pF, and reads a least phase margin of 65.4 deg at fast_hot
(78.7 deg at typical, 90.3 deg at slow_cold) and 0.0027 % of nonlinearity
at fast_hot and 3.0 V (`signoff sim signoff/conv.toml summer`, 2026-12-21,
drawn summer). The last table of section 7.2 was made with the 0.915 pF load.

9. Loop gain with a real break
------------------------------

The summer has a pin of its own, gate, for the gate of its inverting input
xinn, and the channel and every other deck tie it to SUM. The summer
testbench breaks the loop there. A voltage source between SUM and gate and a
current source into SUM give Middlebrook's double injection in two AC runs:
T_v = -v(sum)/v(gate) with the voltage source driven, T_i as the ratio of
the currents into the SUM side and the gate side with the current source
driven, and T = (T_v T_i - 1)/(T_v + T_i + 2). On a linear test loop whose
exact T is known (a gate-like input with Miller feedthrough), the formula
agreed to 1e-12.

SUM is loaded by the multiplier cell itself at w = +15 with equal pin
currents, fed by the bias block, nine in parallel as one instance with
m = 9, and by the channel's 100 fF wire estimate. The load therefore comes
from the extracted multiplier whenever the configuration has one, and
follows a redraw. The multiplier is a cell of signoff/summer.toml for that
reason. A make step that reads the capacitors of the merged extraction was
not chosen, because the extracted netlist holds only the wiring and leaves
the devices' junction and overlap capacitance to the models. At typical the
nine extracted multipliers present 1.044 pF at 1 MHz, as the typed 1.054 pF
did, but only 0.748 pF and 20 uS at 20 MHz, because the cascodes hide part
of the copies' capacitance near the unity-gain frequency.

Nine separate instances took 150 s a run at typical and 5.4 min at
slow_cold, almost all of it in the AC analyses. The m = 9 instance took
12 s at typical and read 0.3 deg less margin (94.20 against 94.50 deg at
mid-scale, one ngspice run of each deck at typical on 2026-12-21), so the
bench uses it.

The following table gives the least phase margin over mid-scale and both
ends of the output range, with the drawn summer and multiplier extracted,
from `signoff sim signoff/conv.toml summer --corner CORNER` of 2026-12-21
(commit b89cd60). The old derivation from the closed-loop response to
VZERO, run in a scratch copy of the deck with nine separate multipliers,
read 2.3 to 4.2 deg higher.

=========  =========  ===============  ============  ==============
Corner     Least PM   Least PM         Unity gain    Nonlinearity
           (deg)      at 3.0 V (deg)   (MHz)         at 3.0 V (%)
=========  =========  ===============  ============  ==============
typ        88.6       87.9             20.4 to 21.7  0.0012
slow_cold  101.5      101.5            23.8 to 26.7  0.00074
fast_hot   74.2       73.1             18.0 to 18.8  0.0023
=========  =========  ===============  ============  ==============

The 65.4 deg that the old testbench gave at fast_hot came mostly from its
1.054 pF capacitor, which overstated the load near the unity-gain
frequency.

10. Planted faults with the true loop gain
------------------------------------------

With the loop gain read at the break, the planted fault that halves C_C in
the schematic and the layout script alike reads 62.4 deg at fast_hot
(`signoff sim signoff/conv.toml summer --corner fast_hot` on a copy with the
patch applied, 2026-12-21), so summer_phase_margin no longer catches it. The
amplifier is stable with half its Miller capacitor, and the fault is kept as
a listed miss in signoff/pending. C_C was not cut to make the fault visible.
A trial with C_C at 0.45 pF read 69.9 deg at fast_hot and 55.9 deg with the
fault, but it changed neither the overshoot nor the settling of the settle
bench at fast_hot (57.9 % and 164.8 ns against 57.1 % and 165.1 ns, benches
notes, section 14), so it brought nothing to the design.

A second fault draws the nulling resistor R_Z a tenth as long (1 kOhm in
place of 10 kOhm), the size that the first draft had (section 2), in the
schematic and the layout script alike. It reads 46.9 deg at fast_hot in the
same kind of run and is caught.

11. R_F with an rsil section
----------------------------

R_F is the feedback cell (ip/feedback.spice), which the summer and the
input_path testbench both instantiate. It is drawn in the summer as a
straight rppd part of 1/89.2 um from OUT at the right edge to the mid node,
and the rsil section as two 0.5/75.45 um segments under R_Z, from the mid
node to the right and back to SUM at the left. The two segments read within
5 Ohm of one 1/300 um rsil at every resistor corner and at -40, 27 and 125 C
(an ngspice DC run on the kit's models, 2026-12-21). The block grows to
97.9 by 49.7 um (4862.7 um2), against 102.8 by 44.1 um before. DRC and LVS pass in `signoff run
signoff/summer.toml` of 2026-12-21.
