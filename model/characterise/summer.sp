* summer.sp  summer transresistance, limits and settling
* ----------------------------------------------------------------------------
* CPU time: typ 3 s, slow_cold 4 s, fast_hot 3 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores)

.include $ROOT/benches/converter.inc

* ---- solver --------------------------------------------------------------------
* At ss, -40 C and 3.6 V the first operating point reported a singular matrix
* on the two nodes inside R_F, which join resistor bodies only, and only gmin
* stepping went on. A 1 TOhm shunt from every node (1.2 pA at the zero
* level) gives them a conductance from the start.
.option rshunt=1e12

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
vvddd  vddd   0 {vddd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- zero level --------------------------------------------------------------
vzero  vzero_drive 0 1.2
rzero  vzero_drive vzero 1k

* ---- summing node ------------------------------------------------------------
* isum is the current that the copies draw from SUM. The nine multipliers'
* capacitance (summer_load.inc) and the channel's wire loads sit on the
* nodes, and the converter input loads OUT, tracking.
isum   sum 0 dc 0 pwl(0 0 100n 0 105n {step_current})
csum   sum 0 {sum_capacitance}
xcw_sum sum 0 cparasitic c=100f
xcw_out out 0 cparasitic c=50f
vsample sample 0 0
xconv  out held sample vddd vdda 0 converter

* ---- device under test -------------------------------------------------------
xsum   sum sum vzero out vbp vdda 0 summer

* ---- run -----------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(out) v(sum) v(vzero)
* Both sweeps start from zero, where the loop holds, and move out to the
* limits, so that no operating point starts saturated.
dc isum 0 100u 1u
wrdata summer_up.dat v(out) v(sum) v(vzero)
destroy all
dc isum 0 -60u -1u
wrdata summer_down.dat v(out) v(sum) v(vzero)
destroy all
tran 0.2n 400n
wrdata summer_step.dat v(out)
.endc

.end
