* ----------------------------------------------------------------------------
* pixel.sp  pixel exposure sweep and storage droop
* ----------------------------------------------------------------------------
* CPU time: slow_cold 26 s, fast_hot 18 s

* ---- frame timing ------------------------------------------------------------
* 40 MHz clock. Reset until t_release (12 clocks), 40 clocks of integration, a
* freeze of 2 clocks, then the shutter falls and the sink follows one clock
* later. Stored levels are read one clock after the sink has turned off.
.param t_release = 300n
.param t_shutter = 1350n
.param t_sink    = 1375n
.param t_sample  = 1425n
.param t_hold    = 20u
.param t_stop    = {t_sample + t_hold + 50n}
.param i_step    = 5n

* ---- supplies and bias -------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

ibias vdda vbn 2u
rbias vdda vbn 100meg
xbias vbn  vbn 0 0 sg13_hv_nmos w=2u l=2u

* ---- control lines -----------------------------------------------------------
* Sequencer levels at VDDD with 1 ns edges, through a standard-cell buffer and
* the level shifter, as on the chip.
vrst  rst_src  0 pwl(0 0 {t_release} 0 {t_release+1n} {vddd})
vshut shut_src 0 pwl(0 {vddd} {t_shutter} {vddd} {t_shutter+1n} 0)
vsink sink_src 0 pwl(0 {vddd} {t_sink} {vddd} {t_sink+1n} 0)

rrst  rst_src  rst_drv  500
rshut shut_src shut_drv 500
rsink sink_src sink_drv 500

xbrst  rst_in  rst_drv  vddd 0 sg13g2_buf_1
xbshut shut_in shut_drv vddd 0 sg13g2_buf_1
xbsink sink_in sink_drv vddd 0 sg13g2_buf_1

xlrst  rst_in  rst_n   rst       vddd vdda 0 level_shifter
xlshut shut_in shutter shutter_n vddd vdda 0 level_shifter
xlsink sink_in sink_en sink_en_n vddd vdda 0 level_shifter

* line wiring, estimated as at the top level
xcwrst  rst_n     0 cparasitic c=150f
xcwrstn rst       0 cparasitic c=150f
xcwsh   shutter   0 cparasitic c=150f
xcwshn  shutter_n 0 cparasitic c=150f
xcwsk   sink_en   0 cparasitic c=150f
xcwskn  sink_en_n 0 cparasitic c=5f

* ---- photodiode --------------------------------------------------------------
* 50 fF with its photocurrent, lit for the whole run. The current fades out
* near 0.1 V, so that a bright pixel runs down during the hold and stays near
* ground, as a real photodiode does, in place of running below it.
.subckt photodiode pd iph=0
xcpd  pd 0 cap_cmim w=5.721u l=5.721u
bpd   pd 0 i = {iph} * 0.5 * (1 + tanh((v(pd) - 0.1) / 0.03))
.ends photodiode

* ---- pixel site --------------------------------------------------------------
* The storage node carries one transconductor input gate of the channel's
* geometry, with its source, drain and well at a bench level near the dark
* level plus 1 V.
.subckt site mem rst_n rst shutter shutter_n sink_en vbn vdda vload iph=0
xpix  pd mem rst_n rst shutter shutter_n sink_en vbn vdda 0 pixel
xpd   pd photodiode iph={iph}
xgate vload mem vload vload sg13_hv_pmos w=100u l=0.6u ng=10
.ends site

vload vload 0 {vdd-0.4}

* ---- exposure sweep ----------------------------------------------------------
xs0  mem0  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={0*i_step}
xs1  mem1  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={1*i_step}
xs2  mem2  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={2*i_step}
xs3  mem3  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={3*i_step}
xs4  mem4  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={4*i_step}
xs5  mem5  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={5*i_step}
xs6  mem6  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={6*i_step}
xs7  mem7  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={7*i_step}
xs8  mem8  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={8*i_step}
xs9  mem9  rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={9*i_step}
xs10 mem10 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={10*i_step}
xs11 mem11 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={11*i_step}
xs12 mem12 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={12*i_step}
xs13 mem13 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={13*i_step}
xs14 mem14 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={14*i_step}
xs15 mem15 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={15*i_step}
xs16 mem16 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={16*i_step}
xs17 mem17 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={17*i_step}
xs18 mem18 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={18*i_step}
xs19 mem19 rst_n rst shutter shutter_n sink_en vbn vdda vload site iph={19*i_step}

* ---- replica -----------------------------------------------------------------
xrep   pdr memr shutter shutter_n sink_en vbn vdda 0 replica
xpdr0  pdr photodiode
xpdr1  pdr photodiode
xpdr2  pdr photodiode
xpdr3  pdr photodiode
xpdr4  pdr photodiode
xpdr5  pdr photodiode
xpdr6  pdr photodiode
xpdr7  pdr photodiode
xpdr8  pdr photodiode
xgater vload memr vload vload sg13_hv_pmos w=900u l=0.6u ng=90

* ---- measurement -------------------------------------------------------------
.csparam t_release = {t_release}
.csparam t_shutter = {t_shutter}
.csparam t_sample  = {t_sample}
.csparam t_hold    = {t_hold}
.csparam t_stop    = {t_stop}
.csparam i_step    = {i_step}

.control
save v(mem0) v(mem1) v(mem2) v(mem3) v(mem4) v(mem5) v(mem6) v(mem7)
+ v(mem8) v(mem9) v(mem10) v(mem11) v(mem12) v(mem13) v(mem14) v(mem15)
+ v(mem16) v(mem17) v(mem18) v(mem19) v(memr)
tran 1n $&t_stop 0 10n

* exposure sweep
let t_before = t_release - 10n
let t_frozen = t_shutter - 10n
let t_late   = t_sample + t_hold
meas tran dark_v       find v(mem0) at=$&t_sample
meas tran dark_before  find v(mem0) at=$&t_before
meas tran dark_frozen  find v(mem0) at=$&t_frozen
meas tran replica_v    find v(memr) at=$&t_sample
meas tran replica_late find v(memr) at=$&t_late
let reset_step_mv = (dark_frozen - dark_before)*1e3
let dark_offset_mv = (dark_v - replica_v)*1e3
echo "reset_step_mv = $&reset_step_mv"
echo "dark_offset_mv = $&dark_offset_mv"

let current_na = vector(20)*i_step*1e9
let fall_v     = vector(20)*0
let droop_mv   = abs(replica_late - replica_v)*1e3
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran held find v(mem$k) at=$&t_sample
  meas tran late find v(mem$k) at=$&t_late
  let fall_v[$k] = dark_v - held
  let change_mv = abs(late - held)*1e3
  if change_mv > droop_mv
    let droop_mv = change_mv
  end
end
echo "droop_mv = $&droop_mv"

* fall against photocurrent, one row per pixel
* A new plot makes the photocurrent the scale, so wrdata writes two columns
* (photocurrent in nA, fall in V). The fit window up to 40 nA holds at least
* 0.55 V of fall at every corner.
setplot new
let current_na = tran1.current_na
let fall_v     = tran1.fall_v
wrdata storage_fall.dat fall_v
print current_na fall_v
.endc

.end
