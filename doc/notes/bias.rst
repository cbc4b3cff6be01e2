.. ---------------------------------------------------------------------------
.. bias.rst  design notes of the bias block
.. ---------------------------------------------------------------------------

Bias design notes
=================

The bias block takes the 10 uA reference into five vbn units and mirrors it
into vbp, the tail line vbt, the two cascode lines and the parking line
vpark. The tail line runs 20 uA into a diode of two tail units, because it
also charges the nine held copies of the line in the transconductors (27 pF
in all) between slots and after power-up. The NMOS cascode line is set by 8 uA through an rppd resistor with a
replica cascode stacked on it, so the voltage under the cascodes follows the
resistor and not the threshold. Every line has its own cap_cmim decoupling.
The failures below were met in the input_path testbench and in a check deck
of nine transconductors on the bias block.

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
