* converter.sp  held step of the converter at each output level
* ----------------------------------------------------------------------------
* CPU time: typ 12 s, slow_cold 14 s, fast_hot 10 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores)

.include $ROOT/benches/converter.inc

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
vvddd  vddd   0 {vddd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- strobe ------------------------------------------------------------------
vsample sample_drive 0 pwl(0 0 100n 0 100.2n {vddd})
rsample sample_drive sample 200

* ---- outputs -----------------------------------------------------------------
* One summer and converter for each output level, the summer set by a DC
* current from its summing node, with the multipliers' load on SUM, so that
* the switch's charge splits between the hold capacitor and a real output.
vzero  vzero_drive 0 1.2
rzero  vzero_drive vzero 1k
* The nominal R_F only places the levels, which are read back before the
* strobe.
.param unit_current = {1 / 25e3}
isum0  sum0 0 {(0.6 - 1.2) * unit_current}
csum0  sum0 0 {sum_capacitance}
xsum0  sum0 sum0 vzero out0 vbp vdda 0 summer
xcw0   out0 0 cparasitic c=50f
xconv0 out0 held0 sample vddd vdda 0 converter
isum1  sum1 0 {(0.9 - 1.2) * unit_current}
csum1  sum1 0 {sum_capacitance}
xsum1  sum1 sum1 vzero out1 vbp vdda 0 summer
xcw1   out1 0 cparasitic c=50f
xconv1 out1 held1 sample vddd vdda 0 converter
isum2  sum2 0 {(1.2 - 1.2) * unit_current}
csum2  sum2 0 {sum_capacitance}
xsum2  sum2 sum2 vzero out2 vbp vdda 0 summer
xcw2   out2 0 cparasitic c=50f
xconv2 out2 held2 sample vddd vdda 0 converter
isum3  sum3 0 {(1.5 - 1.2) * unit_current}
csum3  sum3 0 {sum_capacitance}
xsum3  sum3 sum3 vzero out3 vbp vdda 0 summer
xcw3   out3 0 cparasitic c=50f
xconv3 out3 held3 sample vddd vdda 0 converter
isum4  sum4 0 {(1.8 - 1.2) * unit_current}
csum4  sum4 0 {sum_capacitance}
xsum4  sum4 sum4 vzero out4 vbp vdda 0 summer
xcw4   out4 0 cparasitic c=50f
xconv4 out4 held4 sample vddd vdda 0 converter
isum5  sum5 0 {(2.1 - 1.2) * unit_current}
csum5  sum5 0 {sum_capacitance}
xsum5  sum5 sum5 vzero out5 vbp vdda 0 summer
xcw5   out5 0 cparasitic c=50f
xconv5 out5 held5 sample vddd vdda 0 converter
isum6  sum6 0 {(2.4 - 1.2) * unit_current}
csum6  sum6 0 {sum_capacitance}
xsum6  sum6 sum6 vzero out6 vbp vdda 0 summer
xcw6   out6 0 cparasitic c=50f
xconv6 out6 held6 sample vddd vdda 0 converter

* Start each loop closed, as ngspice's operating point from zero meets
* singular matrices on the summing nodes.
.nodeset v(sum0)=1.2 v(sum1)=1.2 v(sum2)=1.2 v(sum3)=1.2 v(sum4)=1.2 v(sum5)=1.2 v(sum6)=1.2
+ v(out0)=0.6 v(out1)=0.9 v(out2)=1.2 v(out3)=1.5 v(out4)=1.8 v(out5)=2.1 v(out6)=2.4

* ---- run -----------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(held0) v(held1) v(held2) v(held3) v(held4) v(held5) v(held6)
tran 0.2n 200n
wrdata converter.dat v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(held0) v(held1) v(held2) v(held3) v(held4) v(held5) v(held6)
.endc

.end
