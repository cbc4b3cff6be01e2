* mismatch_multiplier.sp  fixed-seed DC Monte Carlo of the multiplier
* ----------------------------------------------------------------------------
* CPU time: typ 22 s, slow_cold 104 s, fast_hot 11 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores), and
* 1595 s at ss, -40 C, VDDA 3.6 V in gmin stepping (`signoff sim
* signoff/conv.toml characterise`, 2026-12-21)

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- multipliers -------------------------------------------------------------
* Eight samples on shared coefficient lines, each fed a tail and keep-alive
* on both pins. One DC sweep a bit steps side a and side b of every sample
* at once, so that each bit needs one operating point from scratch.
vw0    w0 0 0
vw1    w1 0 0
vw2    w2 0 0
vw3    w3 0 0
vsgn   s  0 0
vsum   sum 0 1.2
vstepa stepa 0 0
rstepa stepa 0 1
vstepb stepb 0 0
rstepb stepb 0 1
iina0  vdda ma0 10.5u
iinb0  vdda mb0 10.5u
fsta0  vdda ma0 vstepa 1
fstb0  vdda mb0 vstepb 1
vpa0   ma0 pa0 0
vpb0   mb0 pb0 0
vps0   sum ps0 0
xmul0  pa0 pb0 w0 w1 w2 w3 s ps0 vbn vcasn vcasp vpark vdda 0 multiplier
iina1  vdda ma1 10.5u
iinb1  vdda mb1 10.5u
fsta1  vdda ma1 vstepa 1
fstb1  vdda mb1 vstepb 1
vpa1   ma1 pa1 0
vpb1   mb1 pb1 0
vps1   sum ps1 0
xmul1  pa1 pb1 w0 w1 w2 w3 s ps1 vbn vcasn vcasp vpark vdda 0 multiplier
iina2  vdda ma2 10.5u
iinb2  vdda mb2 10.5u
fsta2  vdda ma2 vstepa 1
fstb2  vdda mb2 vstepb 1
vpa2   ma2 pa2 0
vpb2   mb2 pb2 0
vps2   sum ps2 0
xmul2  pa2 pb2 w0 w1 w2 w3 s ps2 vbn vcasn vcasp vpark vdda 0 multiplier
iina3  vdda ma3 10.5u
iinb3  vdda mb3 10.5u
fsta3  vdda ma3 vstepa 1
fstb3  vdda mb3 vstepb 1
vpa3   ma3 pa3 0
vpb3   mb3 pb3 0
vps3   sum ps3 0
xmul3  pa3 pb3 w0 w1 w2 w3 s ps3 vbn vcasn vcasp vpark vdda 0 multiplier
iina4  vdda ma4 10.5u
iinb4  vdda mb4 10.5u
fsta4  vdda ma4 vstepa 1
fstb4  vdda mb4 vstepb 1
vpa4   ma4 pa4 0
vpb4   mb4 pb4 0
vps4   sum ps4 0
xmul4  pa4 pb4 w0 w1 w2 w3 s ps4 vbn vcasn vcasp vpark vdda 0 multiplier
iina5  vdda ma5 10.5u
iinb5  vdda mb5 10.5u
fsta5  vdda ma5 vstepa 1
fstb5  vdda mb5 vstepb 1
vpa5   ma5 pa5 0
vpb5   mb5 pb5 0
vps5   sum ps5 0
xmul5  pa5 pb5 w0 w1 w2 w3 s ps5 vbn vcasn vcasp vpark vdda 0 multiplier
iina6  vdda ma6 10.5u
iinb6  vdda mb6 10.5u
fsta6  vdda ma6 vstepa 1
fstb6  vdda mb6 vstepb 1
vpa6   ma6 pa6 0
vpb6   mb6 pb6 0
vps6   sum ps6 0
xmul6  pa6 pb6 w0 w1 w2 w3 s ps6 vbn vcasn vcasp vpark vdda 0 multiplier
iina7  vdda ma7 10.5u
iinb7  vdda mb7 10.5u
fsta7  vdda ma7 vstepa 1
fstb7  vdda mb7 vstepb 1
vpa7   ma7 pa7 0
vpb7   mb7 pb7 0
vps7   sum ps7 0
xmul7  pa7 pb7 w0 w1 w2 w3 s ps7 vbn vcasn vcasp vpark vdda 0 multiplier

* ---- starting point ----------------------------------------------------------
* Levels of the bias lines and of each multiplier's inner nodes, which move
* with the supply, as the multiplier's own bench gives them. From zero an
* operating point of eight extracted multipliers takes minutes.
.param drift = {vdd - 3.3}
.nodeset v(vbn)={0.79 - 0.32*drift} v(ibias)={0.79 - 0.32*drift}
+ v(vcasn)={1.28 - 0.44*drift} v(xbias.ncas)={0.48 - 0.11*drift} v(vpark)={0.70 - 0.36*drift}
+ v(vbp)={2.27 + 1.31*drift} v(vcasp)={2.02 + 1.57*drift} v(xbias.pcas)={2.93 + 1.09*drift}
+ v(pa0)={0.75 - 0.37*drift} v(pb0)={0.66 - 0.37*drift} v(xmul0.gd)={0.74 - 0.37*drift} v(xmul0.gr)={0.65 - 0.37*drift}
+ v(xmul0.ret)={2.60 + 1.47*drift} v(xmul0.xpi)={2.90 + 1.10*drift} v(xmul0.xpo)={2.90 + 1.10*drift}
+ v(pa1)={0.75 - 0.37*drift} v(pb1)={0.66 - 0.37*drift} v(xmul1.gd)={0.74 - 0.37*drift} v(xmul1.gr)={0.65 - 0.37*drift}
+ v(xmul1.ret)={2.60 + 1.47*drift} v(xmul1.xpi)={2.90 + 1.10*drift} v(xmul1.xpo)={2.90 + 1.10*drift}
+ v(pa2)={0.75 - 0.37*drift} v(pb2)={0.66 - 0.37*drift} v(xmul2.gd)={0.74 - 0.37*drift} v(xmul2.gr)={0.65 - 0.37*drift}
+ v(xmul2.ret)={2.60 + 1.47*drift} v(xmul2.xpi)={2.90 + 1.10*drift} v(xmul2.xpo)={2.90 + 1.10*drift}
+ v(pa3)={0.75 - 0.37*drift} v(pb3)={0.66 - 0.37*drift} v(xmul3.gd)={0.74 - 0.37*drift} v(xmul3.gr)={0.65 - 0.37*drift}
+ v(xmul3.ret)={2.60 + 1.47*drift} v(xmul3.xpi)={2.90 + 1.10*drift} v(xmul3.xpo)={2.90 + 1.10*drift}
+ v(pa4)={0.75 - 0.37*drift} v(pb4)={0.66 - 0.37*drift} v(xmul4.gd)={0.74 - 0.37*drift} v(xmul4.gr)={0.65 - 0.37*drift}
+ v(xmul4.ret)={2.60 + 1.47*drift} v(xmul4.xpi)={2.90 + 1.10*drift} v(xmul4.xpo)={2.90 + 1.10*drift}
+ v(pa5)={0.75 - 0.37*drift} v(pb5)={0.66 - 0.37*drift} v(xmul5.gd)={0.74 - 0.37*drift} v(xmul5.gr)={0.65 - 0.37*drift}
+ v(xmul5.ret)={2.60 + 1.47*drift} v(xmul5.xpi)={2.90 + 1.10*drift} v(xmul5.xpo)={2.90 + 1.10*drift}
+ v(pa6)={0.75 - 0.37*drift} v(pb6)={0.66 - 0.37*drift} v(xmul6.gd)={0.74 - 0.37*drift} v(xmul6.gr)={0.65 - 0.37*drift}
+ v(xmul6.ret)={2.60 + 1.47*drift} v(xmul6.xpi)={2.90 + 1.10*drift} v(xmul6.xpo)={2.90 + 1.10*drift}
+ v(pa7)={0.75 - 0.37*drift} v(pb7)={0.66 - 0.37*drift} v(xmul7.gd)={0.74 - 0.37*drift} v(xmul7.gr)={0.65 - 0.37*drift}
+ v(xmul7.ret)={2.60 + 1.47*drift} v(xmul7.xpi)={2.90 + 1.10*drift} v(xmul7.xpo)={2.90 + 1.10*drift}

* ---- run -----------------------------------------------------------------------
* Each sample's pin and SUM currents are echoed as "sample KIND INDEX" with
* the four points of the step sweep. The transconductors and summers have a
* deck of their own, because with them in place the operating point at
* slow_cold did not converge within minutes.
.control
let high = $&supply
let step = $&step_current
foreach bit 0 1 2 3
  alter vw$bit dc = $&high
  dc vstepa 0 $&step $&step vstepb 0 $&step $&step
  echo "sample config $bit"
  echo "sample pa 0 $&i(vpa0)"
  echo "sample pb 0 $&i(vpb0)"
  echo "sample sink 0 $&i(vps0)"
  echo "sample pa 1 $&i(vpa1)"
  echo "sample pb 1 $&i(vpb1)"
  echo "sample sink 1 $&i(vps1)"
  echo "sample pa 2 $&i(vpa2)"
  echo "sample pb 2 $&i(vpb2)"
  echo "sample sink 2 $&i(vps2)"
  echo "sample pa 3 $&i(vpa3)"
  echo "sample pb 3 $&i(vpb3)"
  echo "sample sink 3 $&i(vps3)"
  echo "sample pa 4 $&i(vpa4)"
  echo "sample pb 4 $&i(vpb4)"
  echo "sample sink 4 $&i(vps4)"
  echo "sample pa 5 $&i(vpa5)"
  echo "sample pb 5 $&i(vpb5)"
  echo "sample sink 5 $&i(vps5)"
  echo "sample pa 6 $&i(vpa6)"
  echo "sample pb 6 $&i(vpb6)"
  echo "sample sink 6 $&i(vps6)"
  echo "sample pa 7 $&i(vpa7)"
  echo "sample pb 7 $&i(vpb7)"
  echo "sample sink 7 $&i(vps7)"
  alter vw$bit dc = 0
end
.endc

.end
