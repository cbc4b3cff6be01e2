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
