.. ---------------------------------------------------------------------------
.. transconductor.rst  design notes of the transconductor
.. ---------------------------------------------------------------------------

Transconductor design notes
===========================

The transconductor is a 100/0.6 um PMOS pair in source-tied wells with an 89
kOhm rppd between the sources and a 40/4 um PMOS tail of 10 uA on each side.
The tails run all the time. Column enable steers each drain current either to
its output (ia, ib) or to a dump diode near the multiplier diode's level, and
a keep-alive of 0.5 uA (1/20 of a tail) feeds each output. The failures below
were met in the input_path testbench, which drives one transconductor, one
multiplier and the bias block.

1. Gated tails kicked the tail line
-----------------------------------

The first cut switched each tail at its drain with col_en_n. At turn-on the
two tails pulled vbt down 23 mV through their gate charge, and the line took
about 150 ns to recover. The tail current followed the line, so gm and R_eff
did too. In a copy of the typical run with the cascode line made stiff (the
other cause, see the multiplier notes), the -15 case still drifted 0.6 % over
the first 500 ns of the slot. In the channel eighteen tails share the line.
The tails are now never switched, and column enable steers the drain currents
instead, which moves the pair drains by less than 0.1 V. The tail line no
longer moves, and settle_m15_ns at typical went from 158 ns (first cut, with
both causes) to 36 ns once the outputs were steered.

2. Keep-alive at the sources starved the weak side
--------------------------------------------------

The first cut fed the keep-alive into the two sources. With the tails off
and x = 0.5 V, the pair steered both keep-alive currents to the inp side, and
the diode of ib fell to 0.16 V at typical, so a slot started from cutoff on
the weak side. The keep-alive now feeds ia and ib directly, and both diodes
sit at 0.53 V between slots at typical whatever x is.
