* noise.sp  path output noise and sampling capacitances
* ----------------------------------------------------------------------------
* CPU time: typ 5 s, slow_cold 11 s, fast_hot 23 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores)

.include $ROOT/benches/converter.inc

* The operating point stopped on a singular matrix at the joints of the
* transconductor's R_S segments, which join resistor terminals only. A
* 1000 TOhm shunt from every node gives them a conductance from the start,
* and is kept that high because 1 TOhm moved the offset bench's results.
.option rshunt=1e15

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
vvddd  vddd   0 {vddd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- input path --------------------------------------------------------------
* Tails on at DC, the held tail line set through 100 MOhm to vbt as in the
* channel's noise bench. Both inputs sit at the replica's level.
vcol   col_en   0 {vdd}
vcoln  col_en_n 0 0
vinn   inn      0 {dark_v}
vinp   inp      0 {dark_v}
xgm    inp inn col_en col_en_n ia ib vbt vdda 0 transconductor
rheld  xgm.vbl vbt 1e8
vw0    w0 0 0
vw1    w1 0 0
vw2    w2 0 0
vw3    w3 0 0
vsgn   s  0 0
xmul   ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- summer with the other eight multipliers' load ---------------------------
vzero  vzero_drive 0 dc 1.2 ac 1
rzero  vzero_drive vzero 1k
csum   sum 0 {other_capacitance}
xcw_sum sum 0 cparasitic c=100f
xcw_out out 0 cparasitic c=50f
xsum   sum sum vzero out vbp vdda 0 summer
vtrack track 0 0
xconv  out held track vddd vdda 0 converter

* ---- sampling capacitances -----------------------------------------------------
* A pixel with its shutter closed and a converter holding, each with an AC
* probe current into the node that samples.
vhigh  high 0 {vdd}
xpix   pd mem 0 high 0 high 0 vbn vdda 0 pixel
vmemlv memlevel 0 {dark_v}
rmem   mem memlevel 1e12
xcpd   pd 0 cap_cmim w=5.77u l=5.77u
imem   0 mem dc 0 ac 1
vhold  hold 0 {vddd}
vprobe probe 0 1.2
xhold  probe held_probe hold vddd vdda 0 converter
iheld  0 held_probe dc 0 ac 1
rleak  held_probe probe 1e12

* ---- run -----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the path noise is the
* stationary output noise with the tails on, over 1 kHz to 1 GHz.
.control
op
noise v(out) vzero dec 20 1k 1g 1
setplot noise2
let idle_noise = onoise_total
echo "noise idle $&idle_noise"
setplot op1
alter vw3 dc = $&supply
op
noise v(out) vzero dec 20 1k 1g 1
setplot noise4
let path_noise = onoise_total
echo "noise weight8 $&path_noise"
ac lin 1 1meg 1meg
let storage = 1 / (2 * pi * 1e6 * abs(v(mem)))
let hold = 1 / (2 * pi * 1e6 * abs(v(held_probe)))
echo "capacitance storage $&storage"
echo "capacitance hold $&hold"
.endc

.end
