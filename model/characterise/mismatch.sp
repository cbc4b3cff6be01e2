* mismatch.sp  fixed-seed DC Monte Carlo of the input path
* ----------------------------------------------------------------------------
* CPU time: typ 3 s, slow_cold 2 s, fast_hot 3 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores)

* The operating point stopped on a singular matrix at the joints of the
* transconductor's R_S segments, which join resistor terminals only. A
* 1000 TOhm shunt from every node gives them a conductance from the start,
* and is kept that high because 1 TOhm moved the offset bench's results.
.option rshunt=1e15

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- transconductors -------------------------------------------------------------
* Eight samples with their tails on at DC. Column enable is static, so each
* held tail line would float, and 100 MOhm to vbt sets the level that it
* samples between slots. Each output runs into a diode of the multiplier's
* size through a current probe. x is common to all eight.
vcol   col_en   0 {vdd}
vcoln  col_en_n 0 0
vinn   inn      0 {dark_v}
vx     inn      inp 0
xgm0   inp inn col_en col_en_n ia0 ib0 vbt vdda 0 transconductor
rheld0 xgm0.vbl vbt 1e8
vma0   ia0 da0 0
vmb0   ib0 db0 0
xda0   da0 da0 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb0   db0 db0 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm1   inp inn col_en col_en_n ia1 ib1 vbt vdda 0 transconductor
rheld1 xgm1.vbl vbt 1e8
vma1   ia1 da1 0
vmb1   ib1 db1 0
xda1   da1 da1 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb1   db1 db1 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm2   inp inn col_en col_en_n ia2 ib2 vbt vdda 0 transconductor
rheld2 xgm2.vbl vbt 1e8
vma2   ia2 da2 0
vmb2   ib2 db2 0
xda2   da2 da2 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb2   db2 db2 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm3   inp inn col_en col_en_n ia3 ib3 vbt vdda 0 transconductor
rheld3 xgm3.vbl vbt 1e8
vma3   ia3 da3 0
vmb3   ib3 db3 0
xda3   da3 da3 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb3   db3 db3 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm4   inp inn col_en col_en_n ia4 ib4 vbt vdda 0 transconductor
rheld4 xgm4.vbl vbt 1e8
vma4   ia4 da4 0
vmb4   ib4 db4 0
xda4   da4 da4 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb4   db4 db4 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm5   inp inn col_en col_en_n ia5 ib5 vbt vdda 0 transconductor
rheld5 xgm5.vbl vbt 1e8
vma5   ia5 da5 0
vmb5   ib5 db5 0
xda5   da5 da5 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb5   db5 db5 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm6   inp inn col_en col_en_n ia6 ib6 vbt vdda 0 transconductor
rheld6 xgm6.vbl vbt 1e8
vma6   ia6 da6 0
vmb6   ib6 db6 0
xda6   da6 da6 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb6   db6 db6 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xgm7   inp inn col_en col_en_n ia7 ib7 vbt vdda 0 transconductor
rheld7 xgm7.vbl vbt 1e8
vma7   ia7 da7 0
vmb7   ib7 db7 0
xda7   da7 da7 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xdb7   db7 db7 0 0 sg13_hv_nmos w=32u l=3.5u ng=4

* ---- summers -----------------------------------------------------------------
vzero  vzero 0 1.2
xsum0  sm0 sm0 vzero out0 vbp vdda 0 summer
xsum1  sm1 sm1 vzero out1 vbp vdda 0 summer
xsum2  sm2 sm2 vzero out2 vbp vdda 0 summer
xsum3  sm3 sm3 vzero out3 vbp vdda 0 summer
xsum4  sm4 sm4 vzero out4 vbp vdda 0 summer
xsum5  sm5 sm5 vzero out5 vbp vdda 0 summer
xsum6  sm6 sm6 vzero out6 vbp vdda 0 summer
xsum7  sm7 sm7 vzero out7 vbp vdda 0 summer

* The summers have no input current at DC, so their inputs are set near
* the zero level, without which fast_hot stopped on a singular matrix at
* one summer input before gmin stepping.
.nodeset v(sm0)=1.2 v(sm1)=1.2 v(sm2)=1.2 v(sm3)=1.2 v(sm4)=1.2 v(sm5)=1.2 v(sm6)=1.2 v(sm7)=1.2
+ v(out0)=1.2 v(out1)=1.2 v(out2)=1.2 v(out3)=1.2 v(out4)=1.2 v(out5)=1.2 v(out6)=1.2 v(out7)=1.2

* ---- run -----------------------------------------------------------------------
* Each sample is echoed as "sample gm INDEX" with its currents a and b and
* the summer's output, at both points of x.
.control
dc vx 0 $&x_step $&x_step
echo "sample x 0 $&x_step"
echo "sample gm 0 $&i(vma0) $&i(vmb0) $&v(out0)"
echo "sample gm 1 $&i(vma1) $&i(vmb1) $&v(out1)"
echo "sample gm 2 $&i(vma2) $&i(vmb2) $&v(out2)"
echo "sample gm 3 $&i(vma3) $&i(vmb3) $&v(out3)"
echo "sample gm 4 $&i(vma4) $&i(vmb4) $&v(out4)"
echo "sample gm 5 $&i(vma5) $&i(vmb5) $&v(out5)"
echo "sample gm 6 $&i(vma6) $&i(vmb6) $&v(out6)"
echo "sample gm 7 $&i(vma7) $&i(vmb7) $&v(out7)"
.endc

.end
