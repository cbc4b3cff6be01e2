* ----------------------------------------------------------------------------
* transconductor.spice  degenerated PMOS pair with steered outputs
* ----------------------------------------------------------------------------

.subckt transconductor inp inn col_en col_en_n ia ib vbt vdda vss

* ---- tails, 10 uA each -----------------------------------------------------
* 160 um^2 each, saturated from about 0.2 V and matched to well under 1 %.
* The tails are never switched. Gating them kicked the shared tail line
* through their gate charge, and the gm share of R_eff followed the line.
xtaila  srca   vbt      vdda   vdda  sg13_hv_pmos w=40u  l=4u   ng=4
xtailb  srcb   vbt      vdda   vdda  sg13_hv_pmos w=40u  l=4u   ng=4

* ---- input pair in source-tied wells ---------------------------------------
* Near weak inversion, so 2/gm is about 10 kOhm of R_eff and VSG stays near
* 0.6 V, which leaves the tails 0.37 V at the typical dark level.
xpaira  dra    inp      srca   srca  sg13_hv_pmos w=100u l=0.6u ng=10
xpairb  drb    inn      srcb   srcb  sg13_hv_pmos w=100u l=0.6u ng=10

* ---- degeneration, R_S + 2/gm = 99.6 kOhm at typical -----------------------
* Set 0.4 % short of 100 kOhm so that the 2/gm drift, which R_F does not
* track, splits about evenly between the slow-cold and fast-hot corners.
xrs     srca   srcb     vss    rppd  w=1u   l=347.5u

* ---- output steering -------------------------------------------------------
* Column enable steers each drain current to its output or to a dump diode
* near the multiplier diode's level, so the pair drains hardly move. The
* switches drop a few mV at 16 uA.
xona    ia     col_en   dra    vss   sg13_hv_nmos w=4u   l=0.45u
xonb    ib     col_en   drb    vss   sg13_hv_nmos w=4u   l=0.45u
xoffa   dumpa  col_en_n dra    vss   sg13_hv_nmos w=4u   l=0.45u
xoffb   dumpb  col_en_n drb    vss   sg13_hv_nmos w=4u   l=0.45u
xdumpa  dumpa  dumpa    vss    vss   sg13_hv_nmos w=10u  l=0.6u
xdumpb  dumpb  dumpb    vss    vss   sg13_hv_nmos w=10u  l=0.6u

* ---- keep-alive, 1/20 of a tail into each output ---------------------------
* Fed to the outputs, not the sources, so the weak side's diode stays biased
* while a large x steers the pair.
xkeepa  ia     vbt      vdda   vdda  sg13_hv_pmos w=2u   l=4u
xkeepb  ib     vbt      vdda   vdda  sg13_hv_pmos w=2u   l=4u

* ---- wire loads ------------------------------------------------------------
* The pair's own wells add about 0.1 pF to each source.
xcwsa   srca   vss      cparasitic c=100f
xcwsb   srcb   vss      cparasitic c=100f
xcwia   ia     vss      cparasitic c=10f
xcwib   ib     vss      cparasitic c=10f
xcwen   col_en   vss    cparasitic c=10f
xcwenn  col_en_n vss    cparasitic c=10f

.ends transconductor
