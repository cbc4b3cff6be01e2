* ----------------------------------------------------------------------------
* transconductor.spice  degenerated PMOS pair with gated tails
* ----------------------------------------------------------------------------

.subckt transconductor inp inn col_en col_en_n ia ib vbt vdda vss

* ---- held copy of the tail line --------------------------------------------
* Column enable opens the hold switch about 1 ns before col_en_n closes the
* tail switches, and closes it about 1 ns after they open (the level
* shifter's edge order), so the tails' gate charge lands on the 3 pF hold
* capacitor and comes back off it, never on the shared line vbt. The held
* level sits 17 to 26 mV below vbt over the corners, the same in every slot
* and in the freeze.
* The capacitor goes to vss, so that after a supply ramp the copy starts low
* and the bias diode, which pulls up hard, charges it.
xhold   vbl    col_en   vbt    vdda  sg13_hv_pmos w=4u   l=0.4u
xchold  vbl    vss      cap_cmim w=44.7u l=44.7u
* half-size dummies on both sides take back the switch's channel charge
xdumh   vbl    col_en_n vbl    vdda  sg13_hv_pmos w=2u   l=0.4u
xdumt   vbt    col_en_n vbt    vdda  sg13_hv_pmos w=2u   l=0.4u

* ---- tails, 10 uA each -----------------------------------------------------
* 144 um^2 each, saturated from about 0.2 V and matched to well under 1 %.
* 0.9 of the bias diode's unit, because the held level gives them 12 % more.
xtaila  tda    vbl      vdda   vdda  sg13_hv_pmos w=36u  l=4u   ng=4
xtailb  tdb    vbl      vdda   vdda  sg13_hv_pmos w=36u  l=4u   ng=4

* ---- tail switches ---------------------------------------------------------
* At the drains, where the tails move the least gate charge. About 0.5 kOhm,
* so they take 5 mV of the tails' headroom. While column enable is low the
* tail drains are tied to vdda, so every tail is fully off (no VDS) well
* before the hold switch closes, and its charge is back on the hold capacitor.
xgatea  srca   col_en_n tda    vdda  sg13_hv_pmos w=8u   l=0.4u
xgateb  srcb   col_en_n tdb    vdda  sg13_hv_pmos w=8u   l=0.4u
xresa   tda    col_en   vdda   vdda  sg13_hv_pmos w=1u   l=0.4u
xresb   tdb    col_en   vdda   vdda  sg13_hv_pmos w=1u   l=0.4u

* ---- input pair in source-tied wells ---------------------------------------
* Near weak inversion, so 2/gm is about 10 kOhm of R_eff and VSG stays near
* 0.6 V, which leaves the tails 0.37 V at the typical dark level.
xpaira  ia     inp      srca   srca  sg13_hv_pmos w=100u l=0.6u ng=10
xpairb  ib     inn      srcb   srcb  sg13_hv_pmos w=100u l=0.6u ng=10

* ---- degeneration, R_S + 2/gm = 99.4 kOhm at typical -----------------------
* Set 0.6 % short of 100 kOhm so that the 2/gm drift, which R_F does not
* track, splits about evenly between the slow-cold and fast-hot corners of
* the drawn block, whose wiring lowers the held tail current and the gain
* by about 0.2 %. The layout draws it as five segments with joints.
xrs     srca   srcb     vss    rppd  w=1u   l=346.89u

* ---- keep-alive, 1/20 of a tail into each output ---------------------------
* Fed to the outputs, not the sources, so the weak side's diode stays biased
* while a large x steers the pair. Never gated, and on vbt itself.
xkeepa  ia     vbt      vdda   vdda  sg13_hv_pmos w=2u   l=4u
xkeepb  ib     vbt      vdda   vdda  sg13_hv_pmos w=2u   l=4u

.ends transconductor
