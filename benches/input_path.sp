* ----------------------------------------------------------------------------
* input_path.sp  one input path from storage node to SUM
* ----------------------------------------------------------------------------
* CPU time: 3.6 min a corner (wall time in the local .ci/run of commit c358a87, 2026-12-21, on 8 cores shared with crossing runs); typ 185 s,
* slow_cold 194 s, fast_hot 210 s and ss_cold_3v6 203 s with device_probes = 1
* (schematic, signoff sim of commit 28fc63d)

.include $ROOT/build/input_path/multiplier_load.spice

* ---- corner levels ---------------------------------------------------------
* Storage-node dark level. The control section reads it from the replica
* pixel below in the first operating point, and the three dark sources ramp
* to it from 100 to 300 ns, before column enable first rises, so it follows
* process and temperature as well as the supply. The level picked here by
* the supply only starts both operating points: 2.6 V at 3.6 V, the level at
* fast and hot, stopped the operating point at ss, -40 C, 3.6 V, where the
* replica sits at 2.34 V, and starting from the replica's 1.83 V stopped it
* at slow_cold.
.param dark = {vdd < 3.15 ? 1.6 : (vdd > 3.45 ? 2.35 : 2.3)}
.param vzero = 1.2
.param vh = {vdd}

* Device probes need the schematics, since the extraction renumbers the
* devices. The tail, copy and return-mirror margins are therefore read only
* with device_probes = 1 and --schematic.
.param device_probes = 0

* ---- supplies --------------------------------------------------------------
* The bias block has its own source, so the path's current can be read alone.
vdda   vdda   0  {vdd}
vddb   vddb   0  {vdd}
vddd   vddd   0  {vddd}

* ---- bias reference --------------------------------------------------------
ibias  vddb   ibias  10u
rbias  vddb   ibias  20meg

* ---- storage nodes ---------------------------------------------------------
* x is the fall of inp below the replica's level on inn. In each slot x is
* held at 0.5 V for 1 us, ramped to 0 over 1.6 us and held at 0 for 200 ns,
* slowly enough that the ramp reads as the static transfer.
vinn   innsrc 0      dc {dark} pwl(0 {dark} 100n {dark} 300n {dark})
rinn   innsrc inn    2k
vdark  dk     0      dc {dark} pwl(0 {dark} 100n {dark} 300n {dark})
vx     dk     inpsrc dc 0.5 pwl(0 0.5
+  1500n 0.5  3100n 0  3500n 0  3600n 0.5
+  4800n 0.5  6400n 0  6800n 0  6900n 0.5
+  8100n 0.5  9700n 0 10100n 0 10200n 0.5
+ 11400n 0.5 13000n 0 13400n 0 13500n 0.5
+ 14700n 0.5 16300n 0 16700n 0 16800n 0.5)
rinp   inpsrc inp    2k

* ---- replica pixel ---------------------------------------------------------
* Held at reset, shutter closed and sink on, as in the channel between
* frames; its own supply keeps its current out of the path's.
vddr   vddr   0  {vdd}
xrep   pdr memr vddr 0 vddr vbn vddr 0 replica

* ---- column enable ---------------------------------------------------------
* Through the channel's own level shifter, whose edge order (the rising
* output about 1 ns ahead) the tail gating relies on. Slots of 2.8 us, one
* case each, in order: +15, -15, +8, -8, +1.
vcol   colsrc 0 pwl(0 0
+   500n 0   501n {vddd}  3300n {vddd}  3301n 0
+  3800n 0  3801n {vddd}  6600n {vddd}  6601n 0
+  7100n 0  7101n {vddd}  9900n {vddd}  9901n 0
+ 10400n 0 10401n {vddd} 13200n {vddd} 13201n 0
+ 13700n 0 13701n {vddd} 16500n {vddd} 16501n 0)
rcol   colsrc col_in 500
xls    col_in col_en col_en_n vddd vdda 0 level_shifter
xcwen  col_en   0 cparasitic c=200f
xcwenn col_en_n 0 cparasitic c=200f

* ---- coefficients ----------------------------------------------------------
* Each set 25 ns before column enable rises, as the settle bench does.
vw0    w0src  0 pwl(0 0  475n 0  476n {vh}  7075n {vh}  7076n 0 13675n 0 13676n {vh})
vw1    w1src  0 pwl(0 0  475n 0  476n {vh}  7075n {vh}  7076n 0)
vw2    w2src  0 pwl(0 0  475n 0  476n {vh}  7075n {vh}  7076n 0)
vw3    w3src  0 pwl(0 0  475n 0  476n {vh} 13675n {vh} 13676n 0)
vsgn   ssrc   0 pwl(0 0 3775n 0 3776n {vh}  7075n {vh}  7076n 0 10375n 0 10376n {vh} 13675n {vh} 13676n 0)
rw0    w0src  w0 1k
rw1    w1src  w1 1k
rw2    w2src  w2 1k
rw3    w3src  w3 1k
rsgn   ssrc   s  1k

* ---- summing node ----------------------------------------------------------
* Held at the zero level by the bench in place of the summer's virtual ground.
vsum   sum    0  {vzero}
xcsum  sum    0  cparasitic c=0.5p

* ---- feedback network ------------------------------------------------------
* The summer's own R_F cell, biased as in the channel with SUM at the zero
* level and 0.5 V across. Currents are referred to it, so the resistor corner
* and temperature coefficient of R_F act on the figures as they do in the
* channel.
vrfs   rfs    0    {vzero}
vrf    rfo    rfs  0.5
xrf    rfo    rfs  0  feedback

* ---- device under test -----------------------------------------------------
xbias  ibias vbn vbp vbt vcasn vcasp vpark vddb 0 bias
xgm    inp inn col_en col_en_n ia ib vbt vdda 0 transconductor
xmul   ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- the other eight paths ------------------------------------------------
* Eight more transconductors at x = 0, on the same tail line and column
* enable, each into the input side of a multiplier with its weight bits low.
* The load is written at build time from the extracted multiplier, so it
* follows every redraw.
vdkn   dkn    0  dc {dark} pwl(0 {dark} 100n {dark} 300n {dark})
rdkn   dkn    dkin 2k
xgm1   dkin dkin col_en col_en_n ia1 ib1 vbt vdda 0 transconductor
xgm2   dkin dkin col_en col_en_n ia2 ib2 vbt vdda 0 transconductor
xgm3   dkin dkin col_en col_en_n ia3 ib3 vbt vdda 0 transconductor
xgm4   dkin dkin col_en col_en_n ia4 ib4 vbt vdda 0 transconductor
xgm5   dkin dkin col_en col_en_n ia5 ib5 vbt vdda 0 transconductor
xgm6   dkin dkin col_en col_en_n ia6 ib6 vbt vdda 0 transconductor
xgm7   dkin dkin col_en col_en_n ia7 ib7 vbt vdda 0 transconductor
xgm8   dkin dkin col_en col_en_n ia8 ib8 vbt vdda 0 transconductor
xld1   ia1 ib1 0 vcasn vdda 0 multiplier_load
xld2   ia2 ib2 0 vcasn vdda 0 multiplier_load
xld3   ia3 ib3 0 vcasn vdda 0 multiplier_load
xld4   ia4 ib4 0 vcasn vdda 0 multiplier_load
xld5   ia5 ib5 0 vcasn vdda 0 multiplier_load
xld6   ia6 ib6 0 vcasn vdda 0 multiplier_load
xld7   ia7 ib7 0 vcasn vdda 0 multiplier_load
xld8   ia8 ib8 0 vcasn vdda 0 multiplier_load

* The operating point at ss, -40 C and 3.6 V stopped with a load's diode node
* at NaN. A 1 TOhm shunt on every node lets it converge and takes under 4 pA,
* against the path's microamperes.
.option rshunt=1e12

* ---- loads of the shared lines ---------------------------------------------
* Gate loads of the pixel sinks (eighteen units) and an estimate for the
* summer (sixteen units).
xldn   0 vbn  0    0    sg13_hv_nmos w=36u  l=2u ng=18
xldp   vddb vbp vddb vddb sg13_hv_pmos w=160u l=2u ng=16

* ---- measurement -----------------------------------------------------------
.csparam supply = {vdd}
.csparam probes = {device_probes}

.control
save i(vsum) i(vdda) i(vddb) i(vrf) v(col_en) v(dk) v(inpsrc) v(vbt) v(xgm.vbl) v(memr) v(innsrc)
+ v(vdda) v(xgm.tda) v(xgm.tdb)
+ v(xmul.xd3) v(xmul.xr3) v(xmul.sd3) v(xmul.sr3) v(xmul.gd) v(xmul.gr) v(xmul.xd) v(xmul.xr)
+ v(xmul.xpi) v(xmul.xpo)
if probes > 0
  save @n.xgm.xtaila.nsg13_hv_pmos[vdss] @n.xgm.xtailb.nsg13_hv_pmos[vdss]
  save @n.xmul.xdc3.nsg13_hv_nmos[vdss] @n.xmul.xrc3.nsg13_hv_nmos[vdss]
  save @n.xmul.xrmi.nsg13_hv_pmos[vdss] @n.xmul.xrmo.nsg13_hv_pmos[vdss]
end

* feedback resistance
op
let feedback = -0.5 / i(vrf)
set rf = $&feedback
let feedback_kohm = feedback / 1000
echo "feedback_kohm = $&feedback_kohm"

* dark level from the replica
let dark_v = v(memr)
let dark_start = v(innsrc)
alter @vinn[pwl] = [ 0 $&dark_start 100e-9 $&dark_start 300e-9 $&dark_v ]
alter @vdark[pwl] = [ 0 $&dark_start 100e-9 $&dark_start 300e-9 $&dark_v ]
alter @vdkn[pwl] = [ 0 $&dark_start 100e-9 $&dark_start 300e-9 $&dark_v ]
echo "dark_v = $&dark_v"

tran 1n 16.8u
let pull = -i(vsum)
let x = v(dk) - v(inpsrc)
let half = supply / 2

* per slot
* Gain error is the change of the settled current from x = 0.5 V to x = 0,
* referred to R_F. Offset is the current at x = 0 times R_F, and nonlinearity
* is the largest deviation from the best-fit line over the ramp, in percent of
* the fitted span. Settling is to 1 % of the slot's own final current at
* x = 0.5 V. Margins are VDS less the model's VDS,sat, and the 8-unit copies
* stand for all copies, which run at the same density.
let slot = 0
foreach label p15 m15 p8 m8 p1
  if slot = 0
    let weight = 15
  end
  if slot = 1
    let weight = -15
  end
  if slot = 2
    let weight = 8
  end
  if slot = 3
    let weight = -8
  end
  if slot = 4
    let weight = 1
  end
  let edge = 450e-9 + 3300e-9 * slot
  meas tran tcol when v(col_en)=half rise=1 from=$&edge
  let edge_from = tcol - 20e-9
  let edge_to = tcol - 1e-9
  meas tran vbt_before avg v(vbt) from=$&edge_from to=$&edge_to
  let window_to = tcol + 1000e-9
  meas tran vbt_low min v(vbt) from=$&tcol to=$&window_to
  meas tran vbt_high max v(vbt) from=$&tcol to=$&window_to
  let kick = 1000 * (vbt_low - vbt_before)
  if vbt_high - vbt_before > vbt_before - vbt_low
    let kick = 1000 * (vbt_high - vbt_before)
  end
  let vbt_error = abs(v(vbt) - vbt_before) / 0.1e-3
  meas tran trecover when vbt_error=1 fall=last from=$&tcol to=$&window_to
  let recovery = 1e9 * (trecover - tcol)
  if vecmax(vbt_error) < 1
    let recovery = 0
  end
  let held_from = tcol + 900e-9
  meas tran vbl_held avg v(xgm.vbl) from=$&held_from to=$&window_to
  let held_shift = 1000 * (vbl_held - vbt_before)

  let settled_from = tcol + 900e-9
  meas tran full avg pull from=$&settled_from to=$&window_to
  let error = abs(pull - full) / abs(0.01 * full)
  meas tran tsettle when error=1 fall=last from=$&tcol to=$&window_to
  let settle = 1e9 * (tsettle - tcol)
  let zero_from = tcol + 2600e-9
  let zero_to = tcol + 2780e-9
  meas tran zero avg pull from=$&zero_from to=$&zero_to
  let gain_error = 100 * ((full - zero) * $rf / (weight / 8 * 0.5) - 1)
  let offset = 1000 * $rf * zero

  let ramp_from = tcol + 1100e-9
  let ramp_to = tcol + 2500e-9
  meas tran ramp_x_from find x at=$&ramp_from
  meas tran ramp_x_to find x at=$&ramp_to
  let inside = (time gt ramp_from) * (time lt ramp_to)
  let count = mean(inside)
  let mx = mean(inside * x) / count
  let my = mean(inside * pull) / count
  let slope = mean(inside * (x - mx) * (pull - my)) / mean(inside * (x - mx) * (x - mx))
  let deviation = inside * abs(pull - my - slope * (x - mx))
  let nonlinearity = 100 * vecmax(deviation) / (abs(slope) * (ramp_x_from - ramp_x_to))

  echo "gain_error_{$label}_pct = $&gain_error"
  echo "gain_error_pct = $&gain_error"
  echo "nonlinearity_{$label}_pct = $&nonlinearity"
  echo "offset_{$label}_mv = $&offset"
  echo "settle_{$label}_ns = $&settle"
  echo "vbt_kick_{$label}_mv = $&kick"
  echo "vbt_recovery_{$label}_ns = $&recovery"
  echo "held_shift_{$label}_mv = $&held_shift"

  let on_from = tcol + 500e-9
  let on_to = tcol + 2780e-9
  if probes > 0
    let tail_a = v(vdda) - v(xgm.tda) - @n.xgm.xtaila.nsg13_hv_pmos[vdss]
    let tail_b = v(vdda) - v(xgm.tdb) - @n.xgm.xtailb.nsg13_hv_pmos[vdss]
    meas tran margin_a min tail_a from=$&on_from to=$&on_to
    meas tran margin_b min tail_b from=$&on_from to=$&on_to
    let tail_margin = margin_a
    if margin_b < tail_margin
      let tail_margin = margin_b
    end
  end
  if slot = 0
    let cascode_d = v(xmul.gd) - v(xmul.xd)
    let cascode_r = v(xmul.gr) - v(xmul.xr)
    meas tran cascode_vds_d min cascode_d from=$&on_from to=$&on_to
    meas tran cascode_vds_r min cascode_r from=$&on_from to=$&on_to
    let cascode_vds = cascode_vds_d
    if cascode_vds_r < cascode_vds
      let cascode_vds = cascode_vds_r
    end
    meas tran idd_path avg i(vdda) from=$&zero_from to=$&zero_to
    meas tran idd_bias avg i(vddb) from=$&zero_from to=$&zero_to
    let idd_path_ua = -1e6 * idd_path
    let idd_bias_ua = -1e6 * idd_bias
    echo "diode_cascode_vds_v = $&cascode_vds"
    echo "idd_path_ua = $&idd_path_ua"
    echo "idd_bias_ua = $&idd_bias_ua"
  end
  if slot = 0 & probes > 0
    echo "tail_margin_v = $&tail_margin"
    let copy_d = v(xmul.xd3) - v(xmul.sd3) - @n.xmul.xdc3.nsg13_hv_nmos[vdss]
    let copy_r = v(xmul.xr3) - v(xmul.sr3) - @n.xmul.xrc3.nsg13_hv_nmos[vdss]
    meas tran copy_margin_d min copy_d from=$&on_from to=$&on_to
    meas tran copy_margin_r min copy_r from=$&on_from to=$&on_to
    let copy_margin = copy_margin_d
    if copy_margin_r < copy_margin
      let copy_margin = copy_margin_r
    end
    echo "copy_margin_v = $&copy_margin"
  end
  if slot = 1 & probes > 0
    let mirror_o = v(vdda) - v(xmul.xpo) - @n.xmul.xrmo.nsg13_hv_pmos[vdss]
    let mirror_i = v(vdda) - v(xmul.xpi) - @n.xmul.xrmi.nsg13_hv_pmos[vdss]
    meas tran mirror_margin_o min mirror_o from=$&on_from to=$&on_to
    meas tran mirror_margin_i min mirror_i from=$&on_from to=$&on_to
    let mirror_margin = mirror_margin_o
    if mirror_margin_i < mirror_margin
      let mirror_margin = mirror_margin_i
    end
    echo "mirror_margin_v = $&mirror_margin"
  end
  let slot = slot + 1
end

* supply currents with column enable low, path and bias
meas tran idd_off_path avg i(vdda) from=16.6e-6 to=16.8e-6
meas tran idd_off_bias avg i(vddb) from=16.6e-6 to=16.8e-6
let idd_off_ua = -1e6 * (idd_off_path + idd_off_bias)
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
