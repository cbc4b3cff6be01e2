* ----------------------------------------------------------------------------
* input_path.sp  one input path from storage node to SUM
* ----------------------------------------------------------------------------
* CPU time: typ 84 s, slow_cold 101 s, fast_hot 83 s

* ---- corner levels ---------------------------------------------------------
* Storage-node dark level, picked by the corner's supply. A run with the
* supply moved off its corner value keeps the typical 2.3 V.
.param dark = {vdd < 3.15 ? 1.6 : (vdd > 3.45 ? 2.6 : 2.3)}
.param vzero = 1.2

* ---- supplies --------------------------------------------------------------
* The bias block has its own source, so the path's current can be read alone.
vdda   vdda   0  {vdd}
vddb   vddb   0  {vdd}

* ---- bias reference --------------------------------------------------------
ibias  vddb   ibias  10u
rbias  vddb   ibias  20meg

* ---- storage nodes ---------------------------------------------------------
* x is the fall of inp below the replica's level on inn.
vinn   innsrc 0      {dark}
rinn   innsrc inn    2k
vdark  dk     0      {dark}
vx     dk     inpsrc dc 0
rinp   inpsrc inp    2k

* ---- column enable and coefficients ----------------------------------------
* Slots of 1 us at x = 0.5 V, with 1 ns edges. Each weight is set 25 ns
* before column enable rises and after 275 ns with column enable low, so the
* diodes start from the keep-alive level. Cases in order: +8, +15, -8, -15.
.param vh = {vdd}
vcol   colsrc  0 dc {vh} pwl(0 0
+  325n 0  326n {vh}  1325n {vh}  1326n 0
+ 1825n 0 1826n {vh}  2825n {vh}  2826n 0
+ 3325n 0 3326n {vh}  4325n {vh}  4326n 0
+ 4825n 0 4826n {vh}  5825n {vh}  5826n 0)
vcoln  colnsrc 0 dc 0 pwl(0 {vh}
+  325n {vh}  326n 0  1325n 0  1326n {vh}
+ 1825n {vh} 1826n 0  2825n 0  2826n {vh}
+ 3325n {vh} 3326n 0  4325n 0  4326n {vh}
+ 4825n {vh} 4826n 0  5825n 0  5826n {vh})
rcol   colsrc  col_en   500
rcoln  colnsrc col_en_n 500

vw0    w0src  0 dc 0 pwl(0 0
+ 1800n 0 1801n {vh} 2850n {vh} 2851n 0
+ 4800n 0 4801n {vh} 5850n {vh} 5851n 0)
vw1    w1src  0 dc 0 pwl(0 0
+ 1800n 0 1801n {vh} 2850n {vh} 2851n 0
+ 4800n 0 4801n {vh} 5850n {vh} 5851n 0)
vw2    w2src  0 dc 0 pwl(0 0
+ 1800n 0 1801n {vh} 2850n {vh} 2851n 0
+ 4800n 0 4801n {vh} 5850n {vh} 5851n 0)
vw3    w3src  0 dc 0 pwl(0 0
+  300n 0  301n {vh} 1350n {vh} 1351n 0
+ 1800n 0 1801n {vh} 2850n {vh} 2851n 0
+ 3300n 0 3301n {vh} 4350n {vh} 4351n 0
+ 4800n 0 4801n {vh} 5850n {vh} 5851n 0)
vsgn   ssrc   0 dc 0 pwl(0 0
+ 3300n 0 3301n {vh} 5850n {vh} 5851n 0)
rw0    w0src  w0 1k
rw1    w1src  w1 1k
rw2    w2src  w2 1k
rw3    w3src  w3 1k
rsgn   ssrc   s  1k

* ---- summing node ----------------------------------------------------------
* Held at the zero level by the bench in place of the summer's virtual ground.
vsum   sum    0  {vzero}
xcsum  sum    0  cparasitic c=0.5p

* ---- feedback resistor replica ---------------------------------------------
* A 25 kOhm rppd like the summer's R_F. Currents are referred to it, so the
* rppd corner cancels against R_S here as it does in the channel.
vrf    rfa    0  1
xrf    rfa    0  0  rppd w=1u l=97.5u

* ---- device under test -----------------------------------------------------
xbias  ibias vbn vbp vbt vcasn vcasp vpark vddb 0 bias
xgm    inp inn col_en col_en_n ia ib vbt vdda 0 transconductor
xmul   ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- loads of the shared lines ---------------------------------------------
* Gate loads of the pixel sinks (eighteen units) and an estimate for the
* summer (sixteen units).
xldn   0 vbn  0    0    sg13_hv_nmos w=36u  l=2u ng=18
xldp   vddb vbp vddb vddb sg13_hv_pmos w=160u l=2u ng=16

* ---- measurement -----------------------------------------------------------
.csparam supply = {vdd}

.control
save i(vsum) i(vdda) i(vddb) i(vrf) v(col_en) v(dk) v(inpsrc)
+ v(vdda) v(xgm.srca) v(xgm.srcb)
+ v(xmul.xd3) v(xmul.xr3) v(xmul.sd3) v(xmul.sr3) v(xmul.gd) v(xmul.gr) v(xmul.xd) v(xmul.xr)
+ @n.xgm.xtaila.nsg13_hv_pmos[vdss] @n.xgm.xtailb.nsg13_hv_pmos[vdss]
+ @n.xmul.xdc3.nsg13_hv_nmos[vdss] @n.xmul.xrc3.nsg13_hv_nmos[vdss]
+ v(xmul.xpi) v(xmul.xpo) @n.xmul.xrmi.nsg13_hv_pmos[vdss] @n.xmul.xrmo.nsg13_hv_pmos[vdss]

* static transfer, one weight at a time
* Gain error is referred to the replica R_F, offset is the zero-signal
* current times R_F, and nonlinearity is the largest deviation from the
* best-fit line over x = 0 to 0.5 V in percent of the fitted span.
let high = supply
op
let feedback = -1 / i(vrf)
set rf = $&feedback
let feedback_kohm = feedback / 1000
echo "feedback_kohm = $&feedback_kohm"

* w = +15
alter vw0 dc = high
alter vw1 dc = high
alter vw2 dc = high
alter vw3 dc = high
alter vsgn dc = 0
dc vx 0 0.5 0.05
let weight = 15
let x = v(dk) - v(inpsrc)
let pull = -i(vsum)
let mx = mean(x)
let my = mean(pull)
let slope = mean((x - mx) * (pull - my)) / mean((x - mx) * (x - mx))
let fit = my + slope * (x - mx)
let gain_error = 100 * (slope * $rf / (weight / 8) - 1)
let nonlinearity = 100 * vecmax(abs(pull - fit)) / (abs(slope) * 0.5)
let offset = 1000 * $rf * pull[0]
echo "gain_error_p15_pct = $&gain_error"
echo "nonlinearity_p15_pct = $&nonlinearity"
echo "offset_p15_mv = $&offset"

* headroom over the sweep
* Margins are VDS less the model's VDS,sat. The 8-unit copies stand for all
* copies, which run at the same density.
let tail_vsd_a = v(vdda) - v(xgm.srca)
let tail_vsd_b = v(vdda) - v(xgm.srcb)
let tail_margin = vecmin(tail_vsd_a - @n.xgm.xtaila.nsg13_hv_pmos[vdss])
let tail_margin_b = vecmin(tail_vsd_b - @n.xgm.xtailb.nsg13_hv_pmos[vdss])
if tail_margin_b < tail_margin
  let tail_margin = tail_margin_b
end
let tail_vsd = vecmin(tail_vsd_a)
if vecmin(tail_vsd_b) < tail_vsd
  let tail_vsd = vecmin(tail_vsd_b)
end
let copy_margin = vecmin(v(xmul.xd3) - v(xmul.sd3) - @n.xmul.xdc3.nsg13_hv_nmos[vdss])
let copy_margin_r = vecmin(v(xmul.xr3) - v(xmul.sr3) - @n.xmul.xrc3.nsg13_hv_nmos[vdss])
if copy_margin_r < copy_margin
  let copy_margin = copy_margin_r
end
let diode_cascode_vds = vecmin(v(xmul.gd) - v(xmul.xd))
let diode_cascode_vds_r = vecmin(v(xmul.gr) - v(xmul.xr))
if diode_cascode_vds_r < diode_cascode_vds
  let diode_cascode_vds = diode_cascode_vds_r
end
echo "tail_vsd_v = $&tail_vsd"
echo "tail_margin_v = $&tail_margin"
echo "copy_margin_v = $&copy_margin"
echo "diode_cascode_vds_v = $&diode_cascode_vds"

* supply currents at x = 0.5 V
let idd_path = -1e6 * i(vdda)[10]
let idd_bias = -1e6 * i(vddb)[10]
echo "idd_path_ua = $&idd_path"
echo "idd_bias_ua = $&idd_bias"

* w = -15
alter vsgn dc = high
dc vx 0 0.5 0.05
let weight = -15
let x = v(dk) - v(inpsrc)
let pull = -i(vsum)
let mx = mean(x)
let my = mean(pull)
let slope = mean((x - mx) * (pull - my)) / mean((x - mx) * (x - mx))
let fit = my + slope * (x - mx)
let gain_error = 100 * (slope * $rf / (weight / 8) - 1)
let nonlinearity = 100 * vecmax(abs(pull - fit)) / (abs(slope) * 0.5)
let offset = 1000 * $rf * pull[0]
echo "gain_error_m15_pct = $&gain_error"
echo "nonlinearity_m15_pct = $&nonlinearity"
echo "offset_m15_mv = $&offset"

* return mirror headroom, 58 uA at full swing
let mirror_margin = vecmin(v(vdda) - v(xmul.xpo) - @n.xmul.xrmo.nsg13_hv_pmos[vdss])
let mirror_margin_in = vecmin(v(vdda) - v(xmul.xpi) - @n.xmul.xrmi.nsg13_hv_pmos[vdss])
if mirror_margin_in < mirror_margin
  let mirror_margin = mirror_margin_in
end
echo "mirror_margin_v = $&mirror_margin"

* w = +8
alter vsgn dc = 0
alter vw0 dc = 0
alter vw1 dc = 0
alter vw2 dc = 0
dc vx 0 0.5 0.05
let weight = 8
let x = v(dk) - v(inpsrc)
let pull = -i(vsum)
let mx = mean(x)
let my = mean(pull)
let slope = mean((x - mx) * (pull - my)) / mean((x - mx) * (x - mx))
let fit = my + slope * (x - mx)
let gain_error = 100 * (slope * $rf / (weight / 8) - 1)
let nonlinearity = 100 * vecmax(abs(pull - fit)) / (abs(slope) * 0.5)
let offset = 1000 * $rf * pull[0]
echo "gain_error_p8_pct = $&gain_error"
echo "nonlinearity_p8_pct = $&nonlinearity"
echo "offset_p8_mv = $&offset"

* w = +1
alter vw0 dc = high
alter vw3 dc = 0
dc vx 0 0.5 0.05
let weight = 1
let x = v(dk) - v(inpsrc)
let pull = -i(vsum)
let mx = mean(x)
let my = mean(pull)
let slope = mean((x - mx) * (pull - my)) / mean((x - mx) * (x - mx))
let fit = my + slope * (x - mx)
let gain_error = 100 * (slope * $rf / (weight / 8) - 1)
let nonlinearity = 100 * vecmax(abs(pull - fit)) / (abs(slope) * 0.5)
let offset = 1000 * $rf * pull[0]
echo "gain_error_p1_pct = $&gain_error"
echo "nonlinearity_p1_pct = $&nonlinearity"
echo "offset_p1_mv = $&offset"

* settling after a weight change from 0, x = 0.5 V
* The band is 1 % of each case's own final current, taken over its last
* 100 ns of column enable.
alter vw0 dc = 0
alter vcol dc = 0
alter vcoln dc = high
alter vx dc = 0.5
tran 0.2n 6.3u
let pull = -i(vsum)
let half = supply / 2
let slot = 0
foreach label p8 p15 m8 m15
  let edge = 325e-9 + 1500e-9 * slot
  meas tran tcol when v(col_en)=half rise=1 from=$&edge
  let settled_from = edge + 900e-9
  let settled_to = edge + 1000e-9
  meas tran final avg pull from=$&settled_from to=$&settled_to
  let error = abs(pull - final) / abs(0.01 * final)
  meas tran tsettle when error=1 fall=last from=$&tcol to=$&settled_to
  let settle = 1e9 * (tsettle - tcol)
  echo "settle_{$label}_ns = $&settle"
  let slot = slot + 1
end
.endc

.end
