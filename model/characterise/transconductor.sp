* transconductor.sp  transconductor output currents over the signal range
* ----------------------------------------------------------------------------
* CPU time: 5 s at each corner with 4 ns steps and the drawn transconductor,
* against 12 s at typ with 1 ns steps and its schematic (wall time in
* `signoff sim signoff/conv.toml characterise`, commits 33f7d03 and 4100026,
* 2026-12-21, on a lightly loaded machine)

* The operating point stopped on a singular matrix at the joints of the
* transconductor's R_S segments, which join resistor terminals only. A
* 1000 TOhm shunt from every node gives them a conductance from the start,
* and is kept that high because 1 TOhm moved the offset bench's results.
.option rshunt=1e15

* ---- supplies and bias -------------------------------------------------------
vvdda  vdda   0 {vdd}
vvddd  vddd   0 {vddd}
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- column enable -----------------------------------------------------------
* Through the channel's level shifter, whose edge order the held tail line
* relies on. It rises once and stays high.
vcol   col_drive 0 pwl(0 0 100n 0 100.2n {vddd})
rcol   col_drive col_in 200
xls    col_in col_en col_en_n vddd vdda 0 level_shifter
xcwen  col_en   0 cparasitic c=200f
xcwenn col_en_n 0 cparasitic c=200f

* ---- storage nodes -----------------------------------------------------------
* inn sits at the replica's frozen level (transconductor_levels.inc). x is
* held below the range until the tails have settled, then ramps up and back
* down. The sources' capacitance draws a current that follows the ramp's
* slope, so the two ramps are averaged to give the static transfer. Steps
* of 4 ns leave x about 1.5 mV apart on the ramps, which the fit interpolates.
vinn   innsrc 0 {dark_v}
rinn   innsrc inn 2k
vx     innsrc inpsrc pwl(0 {x_low} 600n {x_low} 3600n {x_high} 6600n {x_low})
rinp   inpsrc inp 2k

* ---- device under test and its load --------------------------------------------
* The multiplier at weight zero is the load, its summing node held at the
* zero level.
xgm    inp inn col_en col_en_n ia ib vbt vdda 0 transconductor
vma    ia  ia_load 0
vmb    ib  ib_load 0
vsum   sum 0 1.2
xmul   ia_load ib_load 0 0 0 0 0 sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- run -----------------------------------------------------------------------
.control
save v(inn) v(inp) i(vma) i(vmb) v(xgm.srca) v(xgm.srcb) v(xgm.vbl) v(vbt)
set wr_singlescale
set wr_vecnames
tran 4n 6600n
wrdata transconductor.dat v(inn) v(inp) i(vma) i(vmb) v(xgm.srca) v(xgm.srcb) v(xgm.vbl) v(vbt)
.endc

.end
