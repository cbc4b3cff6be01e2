* pixel.sp  storage levels of the pixels and the replica
* ----------------------------------------------------------------------------
* CPU time: typ 45 s, slow_cold 60 s (the pixel block alone from a scratch
* copy of the decks under `signoff sim`, on a shared machine, 2026-12-21);
* at typ 30.8 s of user time with the two frames that the kernel command
* runs (--normal-only) and 39.1 s with the CDS frame added (the deck run by
* hand from copies of one run folder, commit 18d7406, 2026-12-22)

* ---- supplies and bias -------------------------------------------------------
* The supplies ramp from zero as in the channel's benches, because the
* operating point stopped with a timestep too small at ss, -40 C, VDDA 3.6 V.
vvdda  vdda   0 pwl(0 0 100n {vdd})
vvddd  vddd   0 pwl(0 0 100n {vddd})
ibias  vdda   ibias 10u
rbias  vdda   ibias 20meg
xbias  ibias  vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- sequencer lines ---------------------------------------------------------
* The drive sources and photocurrents come from pixel_stimulus.inc, written
* from the sequencer's timing.
rrst   rst_n_drive   rst_n   200
rshut  shutter_drive shutter 200
rsink  sink_drive    sink_en 200
rcol   col_drive     col_en  200
xls_rst     rst_n   rst_n_hv   rst_hv       vddd vdda 0 level_shifter
xls_shutter shutter shutter_hv shutter_n_hv vddd vdda 0 level_shifter
xls_sink    sink_en sink_en_hv sink_en_n_hv vddd vdda 0 level_shifter
xls_col     col_en  col_en_hv  col_en_n_hv  vddd vdda 0 level_shifter

* ---- wire loads as in the channel ----------------------------------------------
xcw_rst_n_hv      rst_n_hv      0 cparasitic c=150f
xcw_rst_hv        rst_hv        0 cparasitic c=150f
xcw_shutter_hv    shutter_hv    0 cparasitic c=150f
xcw_shutter_n_hv  shutter_n_hv  0 cparasitic c=150f
xcw_sink_en_hv    sink_en_hv    0 cparasitic c=150f
xcw_col_en_hv     col_en_hv     0 cparasitic c=200f
xcw_col_en_n_hv   col_en_n_hv   0 cparasitic c=200f

* ---- pixels and replica --------------------------------------------------------
xpix0 pd0 mem0 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix1 pd1 mem1 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix2 pd2 mem2 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix3 pd3 mem3 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix4 pd4 mem4 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix5 pd5 mem5 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix6 pd6 mem6 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix7 pd7 mem7 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xpix8 pd8 mem8 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 pixel
xrep  pdr memr shutter_hv shutter_n_hv sink_en_hv vbn vdda 0 replica

* ---- bench photodiodes -----------------------------------------------------------
xcpd0  pd0 0 cap_cmim w=5.77u l=5.77u
xcpd1  pd1 0 cap_cmim w=5.77u l=5.77u
xcpd2  pd2 0 cap_cmim w=5.77u l=5.77u
xcpd3  pd3 0 cap_cmim w=5.77u l=5.77u
xcpd4  pd4 0 cap_cmim w=5.77u l=5.77u
xcpd5  pd5 0 cap_cmim w=5.77u l=5.77u
xcpd6  pd6 0 cap_cmim w=5.77u l=5.77u
xcpd7  pd7 0 cap_cmim w=5.77u l=5.77u
xcpd8  pd8 0 cap_cmim w=5.77u l=5.77u
xcpdr0 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr1 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr2 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr3 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr4 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr5 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr6 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr7 pdr 0 cap_cmim w=5.77u l=5.77u
xcpdr8 pdr 0 cap_cmim w=5.77u l=5.77u

* ---- transconductor inputs -----------------------------------------------------
* The pairs' gates load the storage nodes and kick them when the tails turn
* on at the freeze, so the transconductors are in place, each into a pair of
* diodes of the multiplier's size.
xgm0 mem0 memr col_en_hv col_en_n_hv ia0 ib0 vbt vdda 0 transconductor
xgm1 mem1 memr col_en_hv col_en_n_hv ia1 ib1 vbt vdda 0 transconductor
xgm2 mem2 memr col_en_hv col_en_n_hv ia2 ib2 vbt vdda 0 transconductor
xgm3 mem3 memr col_en_hv col_en_n_hv ia3 ib3 vbt vdda 0 transconductor
xgm4 mem4 memr col_en_hv col_en_n_hv ia4 ib4 vbt vdda 0 transconductor
xgm5 mem5 memr col_en_hv col_en_n_hv ia5 ib5 vbt vdda 0 transconductor
xgm6 mem6 memr col_en_hv col_en_n_hv ia6 ib6 vbt vdda 0 transconductor
xgm7 mem7 memr col_en_hv col_en_n_hv ia7 ib7 vbt vdda 0 transconductor
xgm8 mem8 memr col_en_hv col_en_n_hv ia8 ib8 vbt vdda 0 transconductor
xld0a ia0 ia0 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld0b ib0 ib0 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld1a ia1 ia1 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld1b ib1 ib1 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld2a ia2 ia2 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld2b ib2 ib2 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld3a ia3 ia3 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld3b ib3 ib3 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld4a ia4 ia4 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld4b ib4 ib4 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld5a ia5 ia5 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld5b ib5 ib5 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld6a ia6 ia6 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld6b ib6 ib6 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld7a ia7 ia7 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld7b ib7 ib7 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld8a ia8 ia8 0 0 sg13_hv_nmos w=32u l=3.5u ng=4
xld8b ib8 ib8 0 0 sg13_hv_nmos w=32u l=3.5u ng=4

* ---- run -----------------------------------------------------------------------
* From zero with the pixels held at reset until the first frame. The step
* limit is the kernel deck's 5 ns. At 0.5 ns the deck took 84 s in place of
* 45 s at typ and the dark levels differed by 0.04 mV or less.
.control
save v(shutter_hv) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8)
+ v(mem0) v(mem1) v(mem2) v(mem3) v(mem4) v(mem5) v(mem6) v(mem7) v(mem8) v(memr)
set wr_singlescale
set wr_vecnames
tran 5n $&pixel_stop uic
wrdata pixel.dat v(shutter_hv) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8)
+ v(mem0) v(mem1) v(mem2) v(mem3) v(mem4) v(mem5) v(mem6) v(mem7) v(mem8) v(memr)
.endc

.end
