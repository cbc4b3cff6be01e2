* ----------------------------------------------------------------------------
* transconductor.sp  effective degeneration and held tail current
* ----------------------------------------------------------------------------
* CPU time: typ 9.1 s, slow_cold 8.8 s, fast_hot 8.3 s (ngspice alone, extracted
* netlist, decks of signoff run at commit f9b3dae, beside one other run)

.include $ROOT/ip/bias.spice
.include $ROOT/ip/level_shifter.spice

* ---- corner levels -----------------------------------------------------------
* Storage-node dark level of the replica pixel at each corner (typ 2.16 V,
* slow_cold 1.83 V, fast_hot 2.51 V), picked by the supply.
.param dark = {vdd < 3.15 ? 1.83 : (vdd > 3.45 ? 2.51 : 2.16)}
.param step = 20m

* ---- supplies ----------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* ---- bias lines --------------------------------------------------------------
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
xbias  ibias vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- column enable -----------------------------------------------------------
* Through the channel's level shifter, whose edge order the hold switch
* relies on, with the column line's wire load.
vcol   colsrc 0 pwl(0 0 1u 0 1.001u {vddd} 4.05u {vddd} 4.051u 0)
rcol   colsrc col_in 500
xls    col_in col_en col_en_n vddd vdda 0 level_shifter
xcwen  col_en   0 cparasitic c=200f
xcwenn col_en_n 0 cparasitic c=200f

* ---- inputs ------------------------------------------------------------------
* inn holds the dark level and inp falls by x below it: 0 until 2 us, then
* +step and -step for 1 us each, so that the slope is taken about x = 0.
vinn   innsrc 0 {dark}
rinn   innsrc inn 2k
vx     innsrc inpsrc pwl(0 0 2u 0 2.02u {step} 3u {step} 3.02u {-step} 4.05u {-step})
rinp   inpsrc inp 2k

* ---- output loads ------------------------------------------------------------
* The multiplier's input on each side: the 4-unit diode (32/3.5 um) under
* its cascode, and its source switch held on.
vmeasa ia   na 0
xcasa  na   vcasn xa  0 sg13_hv_nmos w=8u  l=0.5u  ng=4
xdioa  xa   na    sa  0 sg13_hv_nmos w=32u l=3.5u  ng=4
xswa   sa   vdda  0   0 sg13_hv_nmos w=16u l=0.45u ng=4
vmeasb ib   nb 0
xcasb  nb   vcasn xb  0 sg13_hv_nmos w=8u  l=0.5u  ng=4
xdiob  xb   nb    sb  0 sg13_hv_nmos w=32u l=3.5u  ng=4
xswb   sb   vdda  0   0 sg13_hv_nmos w=16u l=0.45u ng=4

* ---- device under test -------------------------------------------------------
xdut   inp inn col_en col_en_n ia ib vbt vdda 0 transconductor

* ---- measurement -------------------------------------------------------------
* R_eff = R_S + 2/gm is the change of x over the change of the current moved
* from ib to ia, (ia - ib)/2, between x = -step and +step. The tail current
* is the mean of ia and ib at x = 0 with the tails on the held line, less
* the keep-alive current, read with column enable low.
.csparam dx = {step}

.control
save i(vmeasa) i(vmeasb) v(vbt) v(xdut.vbl) v(col_en)
tran 1n 4.05u

let side = (i(vmeasa) - i(vmeasb))/2
let mean = (i(vmeasa) + i(vmeasb))/2
meas tran keep    avg mean     from=0.6u  to=0.95u
meas tran on_zero avg mean     from=1.7u  to=2.0u
meas tran plus    avg side     from=2.7u  to=3.0u
meas tran minus   avg side     from=3.7u  to=4.0u
meas tran vbt_on  avg v(vbt)   from=1.7u  to=2.0u
meas tran vbl_on  avg v(xdut.vbl) from=1.7u to=2.0u

let r_eff_kohm    = 2*dx/(plus - minus)/1000
let tail_ua       = 1e6*(on_zero - keep)
let keep_alive_ua = 1e6*keep
let held_shift_mv = 1000*(vbl_on - vbt_on)
print r_eff_kohm tail_ua keep_alive_ua held_shift_mv
.endc

.end
