* ----------------------------------------------------------------------------
* summer.sp  summing amplifier loop gain and output linearity
* ----------------------------------------------------------------------------
* CPU time: typ 6 s, slow_cold 18 s, fast_hot 6 s a run, and 12 to 14 s at
* 3.0 V (wall time in the local .ci/run of commit c358a87, 2026-12-21, on 8 cores shared with crossing runs)

.include $ROOT/ip/bias.spice
.include $ROOT/benches/converter.inc

* ---- supplies ----------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vsup   vdda vdda_amp 0

* ---- bias lines --------------------------------------------------------------
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
xbias  ibias vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- zero level --------------------------------------------------------------
vzsrc  zsrc 0 1.2
rzsrc  zsrc vzero 1k

* ---- input current -----------------------------------------------------------
iin    0 isrc dc 0
vimeas isrc sum 0

* ---- loop break --------------------------------------------------------------
* The gate pin of the inverting input is fed from SUM through vinj, and iinj
* injects into SUM, for the two runs of the double injection.
vinj   gate sum dc 0 ac 0
iinj   0 sum dc 0 ac 0

* ---- device under test -------------------------------------------------------
xdut   sum gate vzero out vbp vdda_amp 0 summer

* ---- SUM load, nine multipliers ----------------------------------------------
* The multiplier cell itself, nine in parallel (m = 9), so the load follows
* every redraw. It sits at w = +15 with equal pin currents (a tail and the
* keep-alive on each input), so its copies and return mirror conduct as in a
* slot and cancel on SUM. Their cascodes hide part of the copies'
* capacitance near the unity-gain frequency, which a plain capacitor would
* not. Nine separate instances read 0.3 deg more margin at typical and took
* twelve times as long.
.param pin_current = 10.5u
vweight whigh 0 {vdd}
vsign   wsign 0 0
ima    vdda ma {9*pin_current}
imb    vdda mb {9*pin_current}
xmul   ma mb whigh whigh whigh whigh wsign sum vbn vcasn vcasp vpark vdda 0 multiplier m=9

* ---- wire loads and converter ------------------------------------------------
* the channel's own estimates on SUM and OUT
xcwsum sum 0 cparasitic c=100f
xcwout out 0 cparasitic c=50f

* converter tracking, sample held low
vsamp  ssrc 0 0
rsamp  ssrc sample 500
xconv  out held sample vddd vdda 0 converter

* ---- starting point ----------------------------------------------------------
* Hints for the bias lines and the multiplier, as in the multiplier bench,
* which speed the operating point and do not change the solution.
.param drift = {vdd - 3.3}
.nodeset v(vbn)={0.79 - 0.32*drift} v(ibias)={0.79 - 0.32*drift}
+ v(vcasn)={1.28 - 0.44*drift} v(xbias.ncas)={0.48 - 0.11*drift} v(vpark)={0.70 - 0.36*drift}
+ v(vbp)={2.27 + 1.31*drift} v(vcasp)={2.02 + 1.57*drift} v(xbias.pcas)={2.93 + 1.09*drift}
.nodeset v(ma)={0.75 - 0.37*drift} v(mb)={0.75 - 0.37*drift} v(xmul.gd)={0.74 - 0.37*drift} v(xmul.gr)={0.74 - 0.37*drift}
+ v(xmul.ret)={2.60 + 1.47*drift} v(xmul.xpi)={2.90 + 1.10*drift} v(xmul.xpo)={2.90 + 1.10*drift}
+ v(xmul.xd0)={0.48 - 0.1*drift} v(xmul.xd1)={0.48 - 0.1*drift} v(xmul.xd2)={0.48 - 0.1*drift} v(xmul.xd3)={0.48 - 0.1*drift}
+ v(xmul.xr0)={0.50 - 0.1*drift} v(xmul.xr1)={0.50 - 0.1*drift} v(xmul.xr2)={0.50 - 0.1*drift} v(xmul.xr3)={0.50 - 0.1*drift}
+ v(sum)=1.2 v(gate)=1.2 v(out)=1.2

* ---- measurement -------------------------------------------------------------
.control
save out sum gate vzero held i(vsup) i(vimeas) i(vinj)

* ---- output range ------------------------------------------------------------
dc iin -90u 60u 1u
meas dc i_top    when v(out)=2.5
meas dc i_bottom when v(out)=0.5
set level_top    = $&i_top
set level_bottom = $&i_bottom

* ---- nonlinearity from 0.5 to 2.5 V ------------------------------------------
* deviation from the least-squares line, in percent of the fitted span
let i_step = (i_bottom - i_top)/200
dc iin $&i_top $&i_bottom $&i_step
let x     = i(vimeas)
let y     = v(out)
let dx    = x - mean(x)
let slope = mean(dx*y)/mean(dx*dx)
let fit   = mean(y) + slope*dx
let span  = abs(slope)*(vecmax(x) - vecmin(x))
let nonlinearity_pct     = 100*vecmax(abs(y - fit))/span
let transresistance_kohm = -slope/1e3
print nonlinearity_pct transresistance_kohm

* ---- loop gain ---------------------------------------------------------------
* Middlebrook's double injection at the break: T_v = -v(sum)/v(gate) with the
* voltage source driven, T_i = i(sum side)/i(gate side) with the current
* source driven, and T = (T_v*T_i - 1)/(T_v + T_i + 2). Taken at mid-scale and
* at both ends of the output range.
foreach level 0 $level_top $level_bottom
  alter iin dc = $level

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 1g
  set voltage_run = $curplot
  let t_voltage = -v(sum)/v(gate)

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 1g
  let gate_current = -i(vinj)
  let t_current    = (1 - gate_current)/gate_current
  let t_voltage    = {$voltage_run}.t_voltage
  let t    = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  meas ac f_unity when t_db=0
  meas ac ph_unity find t_ph at=f_unity
  let phase_margin_deg = 180 + ph_unity
  let unity_gain_mhz   = f_unity/1e6
  print phase_margin_deg unity_gain_mhz
end

* ---- supply current ----------------------------------------------------------
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
alter iin dc = 0
tran 1n 400n
meas tran i_supply avg i(vsup) from=200n to=400n
let supply_ua = i_supply*1e6
print supply_ua
.endc

.end
