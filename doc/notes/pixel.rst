.. ---------------------------------------------------------------------------
.. pixel.rst  design notes of the pixel and replica
.. ---------------------------------------------------------------------------

Pixel design notes
==================

The pixel has a 0.7/0.4 um PMOS hard reset with a 0.3/0.4 um dummy clocked in
antiphase, a 4/1 um NMOS source follower with a 2 uA sink switched by
sink_en, a transmission-gate shutter and 400 fF of cap_cmim storage. The
replica is nine such units in parallel with its reset held on. The failures
below were met while sizing them in the pixel testbench, where every line
comes from the level shifter cell.

1. Dummy turned on before the reset released
--------------------------------------------

With the first level shifter, each output was buffered from the core node of
its own polarity, so rst_n rose about 1 ns after rst fell. The dummy then
formed its channel while pd was still tied to VDDA, and took its charge from
the supply instead of from pd. The pixel testbench at typical read a reset
step of 21.4 mV at the storage node. The level shifter now takes each output
from the opposite core node (see the level shifter notes), so rst_n rises
about 1 ns before rst falls, and with the final sizes the step is at most
1.3 mV at any corner.

2. Half-width dummy overcompensated
-----------------------------------

With a 0.6 um reset device and a 0.3 um dummy, the step read -2.4 mV at
typical. A transient of one pixel with ideal edges at typical showed why: a
release edge of 0.1 to 1 ns put 29 to 21 mV on pd, because the reset device
leaves part of its channel charge with VDDA, while the dummy took 32 mV back
at any edge rate, because it takes its whole charge from pd. A 0.27 um dummy
balanced it, but is below the kit's 0.30 um minimum for sg13_hv_pmos, so the
reset device was widened to 0.7 um with the dummy at 0.3 um. The balance
depends on the edge rate at the reset gate. The following table gives the step
at the storage node for three estimates of the wiring on each reset line. The
testbench uses 150 fF, as the top level does.

.. list-table::
   :header-rows: 1

   * - Reset line wiring
     - typ
     - slow_cold
     - fast_hot
   * - 50 fF
     - 1.23 mV
     - 1.26 mV
     - 0.94 mV
   * - 150 fF
     - 0.02 mV
     - 0.33 mV
     - -0.56 mV
   * - 300 fF
     - -1.67 mV
     - -0.93 mV
     - -2.66 mV

With a 0.66 um reset device the 300 fF case reached -4.0 mV at fast_hot,
and with 0.74 um the 50 fF case reached 2.6 mV, so 0.7 um keeps the whole
range within the 3 mV budget.

3. Photodiode run below ground in the hold
------------------------------------------

An ideal photocurrent kept discharging the bright photodiodes through the
20 us hold and drove them to several volts below ground. A substrate junction
(dantenna) as a clamp stopped the fast_hot run with a time step too small,
since that model is made for reverse bias only. The testbench photocurrent
now fades out near 0.1 V, so the light stays on through the hold. On the same
exposure sweep, the droop at fast_hot read 0.28 mV both with the light
removed after the shutter closed and with it left on.

4. Return of the storage nodes after the reset read
---------------------------------------------------

In the CDS mode every storage node is frozen at its reset level while its
follower keeps falling with the light through the reset read. In the reopen
the shutter opens again with the sinks on, and each node must come back down
to its follower before the signal read's shutter falls, two clocks of
reopen and eight of freeze later, with the tails' kick at the freeze in
between. The lit CDS frame of the freeze bench checks it at the shortest CDS
t_int with eight slots a read, where the followers fall for 82 clocks before
the reopen. The figure cds_return_pct is the kernel (weights over 8) of each
storage node less its follower's source (the pixel side of the shutter),
read 1 ns before the signal read's shutter falls, in percent of 1.0 V and
largest over the eight slots. The project row freeze_cds_return holds it
within 0.2 %, the settling residue's share of the kernel error budget.

The following table gives the first run, with REOPEN_CLOCKS at 2 as
committed in the sequencer (`signoff sim signoff/conv.toml freeze --corner
slow_cold` and `--corner fast_hot`, commit 06ded51, 2026-12-21). The falls
are those of each node from the reset read's shutter fall to the signal
read's, and the residues are each node less its source.

=========  ==========  ==========  ==========  ==========  ===========  ==============
Corner     Full-white  Saturated   Full-white  Saturated   Replica      cds_return_pct
           fall (mV)   fall (mV)   residue     residue     residue      (worst slot)
                                   (mV)        (mV)        (mV)
=========  ==========  ==========  ==========  ==========  ===========  ==============
slow_cold  522.5       830.9       0.271       0.325       -0.032       +0.040 (lowpass)
fast_hot   628.6       1004.3      0.351       0.444       -0.048       +0.051 (lowpass)
=========  ==========  ==========  ==========  ==========  ===========  ==============

The return is met at the first attempt, so REOPEN_CLOCKS stays at 2 and no
further attempt was run. A dark node ends within 0.015 mV of its source. A
lit node is still falling with its source at that moment, and it stays 0.27
to 0.44 mV above it. The replica, which is sampled at both reads, moves by
0.59 mV (slow_cold) and 1.07 mV (fast_hot) between its two frozen levels,
which counts in cds_error_pct as any pixel-to-replica step does.
