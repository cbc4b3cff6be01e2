.. ---------------------------------------------------------------------------
.. multiplier.rst  design notes of the multiplier
.. ---------------------------------------------------------------------------

Multiplier design notes
=======================

The multiplier has two cascoded NMOS diodes of four 8/2.5 um units, one whose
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
at |w| = 15 grew from -2.7 mV to -3.6 mV at fast_hot with the shorter
devices.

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
