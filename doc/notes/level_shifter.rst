.. ---------------------------------------------------------------------------
.. level_shifter.rst  design notes of the level shifter
.. ---------------------------------------------------------------------------

Level shifter design notes
==========================

The level shifter has hv NMOS pull-downs of 4/0.45 um driven from the input
and from an inverter on VDDD, 1/2 um cross-coupled hv PMOS keepers and a
three-stage hv buffer on each output for 0.5 pF of column enable. The worst
delay in the level shifter testbench is 2.1 ns at slow_cold, at 3.0 V and at
3.6 V.

1. Output order reversed at the pixel reset
-------------------------------------------

The first version buffered out from core and out_n from core_n in two
stages. When the input rises, core_n is pulled down at once, but core rises
only through its long keeper, so out rose about 1 ns after out_n fell. The
pixel needs the opposite order, because its compensation dummy (on out_n)
must turn on after its reset device (on out) has turned off. The pixel
testbench at typical read a reset step of 21.4 mV. Each output now comes
from the opposite core node through three stages. The rising output then
follows the fast pull-down and leads the falling one by about 1 ns at every
corner, and the delay stays within 2.1 ns.
