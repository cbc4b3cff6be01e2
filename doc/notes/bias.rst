.. ---------------------------------------------------------------------------
.. bias.rst  design notes of the bias block
.. ---------------------------------------------------------------------------

Bias design notes
=================

The bias block takes the 10 uA reference into five vbn units and mirrors it
into vbp, the tail line vbt, the two cascode lines and the parking line
vpark. The NMOS cascode line is set by 8 uA through an rppd resistor with a
replica cascode stacked on it, so the voltage under the cascodes follows the
resistor and not the threshold. Every line has its own cap_cmim decoupling.
The failure below was met in the input_path testbench.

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
