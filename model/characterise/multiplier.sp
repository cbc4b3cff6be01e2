* multiplier.sp  copy ratios of each weight bit, both signs
* ----------------------------------------------------------------------------
* CPU time: typ 18 s, slow_cold 27 s, fast_hot 16 s (wall time in the kernel
* command of the local .ci/run of commit 6d893e4 on 8 loaded cores)

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- inputs ------------------------------------------------------------------
* A tail and keep-alive on each pin, with a step source on each side that
* the sweeps below move one at a time. The 20 MOhm stands for the
* transconductor's output resistance. In the transient the tails turn on
* at 100 ns, from the keep-alive alone, with a signal of half the step.
.param step_current = 5u
.csparam step_current = {step_current}
.csparam supply = {vdd}
iina   vdda   asrc 10.5u
rina   vdda   asrc 20meg
istepa vdda   asrc dc 0 pwl(0 0 100n 0 105n {step_current / 2})
ionsa  asrc   0    dc 0 pwl(0 10u 100n 10u 105n 0)
vmeasa asrc   ia   0
iinb   vdda   bsrc 10.5u
rinb   vdda   bsrc 20meg
istepb vdda   bsrc dc 0 pwl(0 0 100n 0 105n {-step_current / 2})
ionsb  bsrc   0    dc 0 pwl(0 10u 100n 10u 105n 0)
vmeasb bsrc   ib   0

* ---- coefficients ------------------------------------------------------------
vw0    w0src  0 0
vw1    w1src  0 0
vw2    w2src  0 0
vw3    w3src  0 0
vsgn   ssrc   0 0
rw0    w0src  w0 1k
rw1    w1src  w1 1k
rw2    w2src  w2 1k
rw3    w3src  w3 1k
rsgn   ssrc   s  1k

* ---- summing node ------------------------------------------------------------
vsum   sum    0 dc 1.2 ac 1

* ---- device under test -------------------------------------------------------
xdut   ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- run -----------------------------------------------------------------------
* Each configuration is one weight bit alone, or none, at each sign, with
* the steps swept on side a and then on side b. A code is the magnitude
* plus 16 for a negative sign.
.control
let high = $&supply
let step = $&step_current
compose configs values 0 1 2 4 8 16 17 18 20 24
let index = 0
while index < length(configs)
  let code = configs[index]
  let magnitude = code - 16 * floor(code / 16)
  let level0 = high * (magnitude - 2 * floor(magnitude / 2))
  let level1 = high * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = high * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = high * floor(magnitude / 8)
  let level_s = high * floor(code / 16)
  alter vw0  dc = $&level0
  alter vw1  dc = $&level1
  alter vw2  dc = $&level2
  alter vw3  dc = $&level3
  alter vsgn dc = $&level_s
  foreach side a b
    dc istep$side 0 $&step $&step
    let ia0 = i(vmeasa)[0]
    let ib0 = i(vmeasb)[0]
    let is0 = i(vsum)[0]
    let ia1 = i(vmeasa)[1]
    let ib1 = i(vmeasb)[1]
    let is1 = i(vsum)[1]
    echo "point $&code $side $&ia0 $&ib0 $&is0"
    echo "point $&code $side $&ia1 $&ib1 $&is1"
    destroy all
    setplot const
  end
  let index = index + 1
end

* ---- SUM capacitance ---------------------------------------------------------
* The load that one multiplier puts on the summing node at w = +15.
alter vw0  dc = $&high
alter vw1  dc = $&high
alter vw2  dc = $&high
alter vw3  dc = $&high
alter vsgn dc = 0
ac lin 1 1meg 1meg
let sum_capacitance = abs(imag(i(vsum))) / (2 * pi * 1e6)
echo "sum_capacitance $&sum_capacitance"

* ---- diode node settling -------------------------------------------------------
set wr_singlescale
set wr_vecnames
tran 0.2n 400n
wrdata multiplier_step.dat i(vsum)
.endc

.end
