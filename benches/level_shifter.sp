* ----------------------------------------------------------------------------
* level_shifter.sp  level shifter delay with column-enable load
* ----------------------------------------------------------------------------
* CPU time: typ 4 s, slow_cold 4 s, fast_hot 4 s (each supply)

* ---- supplies ----------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* ---- input -------------------------------------------------------------------
vsrc  src 0 pulse(0 {vddd} 10n 1n 1n 39n 80n)
rsrc  src drive 500
xbuf  in drive vddd 0 sg13g2_buf_1

* ---- device under test -------------------------------------------------------
xdut  in out out_n vddd vdda 0 level_shifter

* ---- loads -------------------------------------------------------------------
* Column enable, the heaviest line, reaches nine transconductors. The 0.5 pF on
* each output is an estimate until the transconductor is drawn.
xcout  out   0 cparasitic c=0.5p
xcoutn out_n 0 cparasitic c=0.5p

* ---- measurement -------------------------------------------------------------
.csparam supply_a = {vdd}
.csparam supply_d = {vddd}

.control
save in out out_n
tran 20p 100n
let half_in  = supply_d/2
let half_out = supply_a/2
meas tran rise_out  trig v(in) val=half_in rise=1 targ v(out)   val=half_out rise=1
meas tran rise_outn trig v(in) val=half_in rise=1 targ v(out_n) val=half_out fall=1
meas tran fall_out  trig v(in) val=half_in fall=1 targ v(out)   val=half_out fall=1
meas tran fall_outn trig v(in) val=half_in fall=1 targ v(out_n) val=half_out rise=1
let delay_rise_out  = rise_out*1e9
let delay_rise_outn = rise_outn*1e9
let delay_fall_out  = fall_out*1e9
let delay_fall_outn = fall_outn*1e9
echo "delay_ns = $&delay_rise_out"
echo "delay_ns = $&delay_rise_outn"
echo "delay_ns = $&delay_fall_out"
echo "delay_ns = $&delay_fall_outn"
meas tran high_out  min v(out)   from=45n to=50n
meas tran high_outn min v(out_n) from=85n to=90n
meas tran low_out   max v(out)   from=85n to=90n
meas tran low_outn  max v(out_n) from=45n to=50n
let swing = min(high_out, high_outn) - max(low_out, low_outn)
echo "output_swing_v = $&swing"
.endc

.end
