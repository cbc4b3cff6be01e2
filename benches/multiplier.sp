* ----------------------------------------------------------------------------
* multiplier.sp  multiplier weight error at full input
* ----------------------------------------------------------------------------
* CPU time: typ 7 s, slow_cold 7 s, fast_hot 6 s (ngspice alone, extracted netlist)

.include $ROOT/ip/bias.spice

* ---- supplies ----------------------------------------------------------------
vdda   vdda 0 {vdd}

* ---- bias lines --------------------------------------------------------------
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
xbias  ibias vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- inputs ------------------------------------------------------------------
* A tail of 10 uA plus the 0.5 uA keep-alive on each pin, and the signal
* current between them, which moves 5 uA from ib to ia at full input. The
* 20 MOhm stands for the transconductor's output resistance.
.param bias_current = 10.5u
.param signal       = 5u
iina   vdda asrc {bias_current}
rina   vdda asrc 20meg
vmeasa asrc ia 0
iinb   vdda bsrc {bias_current}
rinb   vdda bsrc 20meg
vmeasb bsrc ib 0
isig   bsrc asrc 0

* ---- coefficients ------------------------------------------------------------
vw0    w0src 0 0
vw1    w1src 0 0
vw2    w2src 0 0
vw3    w3src 0 0
vsgn   ssrc  0 0
rw0    w0src w0 1k
rw1    w1src w1 1k
rw2    w2src w2 1k
rw3    w3src w3 1k
rsgn   ssrc  s  1k

* ---- starting point ----------------------------------------------------------
* Levels of the bias lines, the diode nodes, the return mirror and the copies
* (as if selected), as they move from slow_cold to fast_hot, here with the
* supply. An operating point of the extracted netlist took 400 to 600 Newton
* iterations from zero, and takes 15 to 30 from these hints, which do not
* change the solution.
.param drift = {vdd - 3.3}
.nodeset v(vbn)={0.79 - 0.32*drift} v(ibias)={0.79 - 0.32*drift}
+ v(vcasn)={1.28 - 0.44*drift} v(xbias.ncas)={0.48 - 0.11*drift} v(vpark)={0.70 - 0.36*drift}
+ v(vbp)={2.27 + 1.31*drift} v(vcasp)={2.02 + 1.57*drift} v(xbias.pcas)={2.93 + 1.09*drift}
+ v(ia)={0.75 - 0.37*drift} v(ib)={0.66 - 0.37*drift}
+ v(xdut.gd)={0.74 - 0.37*drift} v(xdut.gr)={0.65 - 0.37*drift}
+ v(xdut.ret)={2.60 + 1.47*drift} v(xdut.xpi)={2.90 + 1.10*drift} v(xdut.xpo)={2.90 + 1.10*drift}
+ v(xdut.sd0)=0 v(xdut.sd1)=0 v(xdut.sd2)=0 v(xdut.sd3)=0
+ v(xdut.sr0)=0 v(xdut.sr1)=0 v(xdut.sr2)=0 v(xdut.sr3)=0
+ v(xdut.xd0)={0.48 - 0.1*drift} v(xdut.xd1)={0.48 - 0.1*drift}
+ v(xdut.xd2)={0.48 - 0.1*drift} v(xdut.xd3)={0.48 - 0.1*drift}
+ v(xdut.xr0)={0.50 - 0.1*drift} v(xdut.xr1)={0.50 - 0.1*drift}
+ v(xdut.xr2)={0.50 - 0.1*drift} v(xdut.xr3)={0.50 - 0.1*drift}

* ---- summing node ------------------------------------------------------------
* Held at the zero level in place of the summer's virtual ground.
vsum   sum 0 dc 1.2 ac 1

* ---- device under test -------------------------------------------------------
xdut   ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- measurement -------------------------------------------------------------
* At each weight a DC sweep takes the current drawn from SUM at zero and at
* full input, the second point starting from the first. The weight error is
* the largest deviation of the change in that current from w times the ideal
* unit, a quarter of the change in the difference of the pin currents, in
* percent of the ideal output at |w| = 15. The zero-input current, which the
* return mirror's ratio error times the common-mode current leaves, is
* offset and is printed apart as residue_pct.
.csparam supply = {vdd}
.csparam full   = {signal}

.control
let high    = supply
let worst   = 0
let residue = 0
let weight  = -15
while weight le 15
  if weight ne 0
    let magnitude = abs(weight)
    let level0    = high*(magnitude - 2*floor(magnitude/2))
    let level1    = high*(floor(magnitude/2) - 2*floor(magnitude/4))
    let level2    = high*(floor(magnitude/4) - 2*floor(magnitude/8))
    let level3    = high*floor(magnitude/8)
    let level_s   = high*(weight lt 0)
    alter vw0  dc = $&level0
    alter vw1  dc = $&level1
    alter vw2  dc = $&level2
    alter vw3  dc = $&level3
    alter vsgn dc = $&level_s

    dc isig 0 $&full $&full
    let output = -i(vsum)
    let input  = i(vmeasa) - i(vmeasb)
    let unit   = (input[1] - input[0])/4
    let error  = abs(output[1] - output[0] - weight*unit)/abs(15*unit)
    let share  = abs(output[0])/abs(15*unit)
    set error  = "$&error"
    set share  = "$&share"
    destroy all
    setplot const
    if $error gt worst
      let worst = $error
    end
    if $share gt residue
      let residue = $share
    end
  end
  let weight = weight + 1
end
let weight_error_pct = 100*worst
let residue_pct      = 100*residue
print weight_error_pct residue_pct

* ---- SUM capacitance ---------------------------------------------------------
* The load that one multiplier puts on the summing node, wiring and junctions,
* at w = +15 and full input, from the current into SUM at 1 MHz.
alter vw0  dc = $&high
alter vw1  dc = $&high
alter vw2  dc = $&high
alter vw3  dc = $&high
alter vsgn dc = 0
alter isig dc = $&full
ac lin 1 1meg 1meg
let sum_capacitance_ff = 1e15*abs(imag(i(vsum)))/(2*pi*1e6)
print sum_capacitance_ff
.endc

.end
