* ----------------------------------------------------------------------------
* pixel.spice  global-shutter pixel with storage capacitor
* ----------------------------------------------------------------------------

.subckt pixel pd mem rst_n rst shutter shutter_n sink_en vbn vdda vss

* ---- hard reset with charge compensation -------------------------------------
* The dummy has source and drain both on pd and turns on after the reset device
* has turned off, so it takes back the channel and overlap charge that the
* release puts on pd. It is 0.43 of the reset width, not half, because even a
* fast edge leaves less than half of the channel charge on pd. The balance
* needs a fast release edge. From 50 to 300 fF on each reset line the step at
* the storage node moves by about 3.5 mV, and it is least near 150 fF.
xrst  pd    rst_n   vdda  vdda sg13_hv_pmos w=0.7u l=0.4u
* the kit's minimum width
xdum  pd    rst     pd    vdda sg13_hv_pmos w=0.3u l=0.4u

* ---- source follower with switched sink --------------------------------------
* 4 um2 for about 3.5 mV of offset sigma
xsf   vdda  pd      sf    vss  sg13_hv_nmos w=4u   l=1u
xsw   sf    sink_en tail  vss  sg13_hv_nmos w=1u   l=0.45u
* one vbn unit, 2 uA
xsink tail  vbn     vss   vss  sg13_hv_nmos w=2u   l=2u

* ---- shutter -----------------------------------------------------------------
* Both halves are needed, because the dark level spans 1.8 to 2.5 V over the
* corners and the NMOS alone is cut off at the top. Small, to keep the
* injected charge low.
xshn  sf    shutter   mem vss  sg13_hv_nmos w=1u l=0.45u
xshp  sf    shutter_n mem vdda sg13_hv_pmos w=1u l=0.4u

* ---- storage -----------------------------------------------------------------
* 400 fF with the perimeter term of cap_cmim
xcst  mem   vss   cap_cmim w=16.28u l=16.28u
* estimated wiring to the transconductor
xcw   mem   vss   cparasitic c=20f

.ends pixel
