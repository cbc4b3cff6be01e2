* ----------------------------------------------------------------------------
* summer.sp  summing amplifier loop gain and output linearity
* ----------------------------------------------------------------------------
* CPU time with the extracted summer: typ 1.5 s, slow_cold 1.8 s, fast_hot 1.5 s,
* and 1.6 to 1.9 s for each 3.0 V run

.include converter.inc

* ---- supplies ----------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vsup   vdda vdda_amp 0

* ---- bias ------------------------------------------------------------------------
* The vbp line as the bias block makes it: the unit diode fed from a 10 uA
* bench current with a finite output resistance.
ibias  vbp 0 10u
rbias  vbp 0 100meg
xbias  vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u

* ---- zero level --------------------------------------------------------------
vzsrc  zsrc 0 1.2 ac 1
rzsrc  zsrc vzero 1k

* ---- input current -----------------------------------------------------------
* The 10 MOhm stands for the output resistance of the multipliers.
iin    0 isrc dc 0
vimeas isrc sum 0
rin    sum 0 10meg

* ---- device under test -------------------------------------------------------
xdut   sum vzero out vbp vdda_amp 0 summer

* ---- loads -------------------------------------------------------------------
* nine multiplier outputs, 9 x 117.1 fF, the largest whole SUM load of one
* extracted multiplier over the three corners (sum_capacitance_ff of
* benches/multiplier.sp, slow_cold)
xcsum  sum 0 cparasitic c=1.054p
xcout  out 0 cparasitic c=50f

* converter tracking, sample held low
vsamp  ssrc 0 0
rsamp  ssrc sample 500
xconv  out held sample vddd vdda 0 converter

* ---- measurement -------------------------------------------------------------
.control
save out sum vzero held i(vsup) i(vimeas)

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
* The loop closes inside the cell and cannot be broken here, so T is derived
* from the closed-loop response to VZERO, v(sum)/v(vzero) = T/(1 + T). Input
* pair feedthrough makes this read a few degrees above a break at the
* inverting gate. T is taken at mid-scale and at both ends of the range.
foreach level 0 $level_top $level_bottom
  alter iin dc = $level
  ac dec 40 10k 1g
  let h    = v(sum)/v(vzero)
  let t    = h/(1 - h)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  meas ac f_unity when t_db=0
  meas ac ph_unity find t_ph at=f_unity
  let phase_margin_deg = 180 + ph_unity
  let unity_gain_mhz   = f_unity/1e6
  print phase_margin_deg unity_gain_mhz
end

* ---- supply current ----------------------------------------------------------
alter iin dc = 0
tran 1n 400n
meas tran i_supply avg i(vsup) from=200n to=400n
let supply_ua = i_supply*1e6
print supply_ua
.endc

.end
