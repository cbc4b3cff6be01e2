* ----------------------------------------------------------------------------
* replica.spice  dark replica pixel held at reset
* ----------------------------------------------------------------------------

.subckt replica pd mem shutter shutter_n sink_en vbn vdda vss

* ---- reset, held on ----------------------------------------------------------
* nine pixel reset devices for nine photodiodes. No dummy is needed, because
* the reset is never released.
xrst  pd    vss     vdda  vdda sg13_hv_pmos w=6.3u l=0.4u  ng=9

* ---- follower and sink, nine units -------------------------------------------
xsf   vdda  pd      sf    vss  sg13_hv_nmos w=36u  l=1u    ng=9
xsw   sf    sink_en tail  vss  sg13_hv_nmos w=9u   l=0.45u ng=9
xsink tail  vbn     vss   vss  sg13_hv_nmos w=18u  l=2u    ng=9

* ---- shutter, nine units -----------------------------------------------------
xshn  sf    shutter   mem vss  sg13_hv_nmos w=9u l=0.45u ng=9
xshp  sf    shutter_n mem vdda sg13_hv_pmos w=9u l=0.4u  ng=9

* ---- storage, nine units -----------------------------------------------------
* Separate pixel-sized capacitors, so that the perimeter term scales too.
xcst0 mem   vss   cap_cmim w=16.28u l=16.28u
xcst1 mem   vss   cap_cmim w=16.28u l=16.28u
xcst2 mem   vss   cap_cmim w=16.28u l=16.28u
xcst3 mem   vss   cap_cmim w=16.28u l=16.28u
xcst4 mem   vss   cap_cmim w=16.28u l=16.28u
xcst5 mem   vss   cap_cmim w=16.28u l=16.28u
xcst6 mem   vss   cap_cmim w=16.28u l=16.28u
xcst7 mem   vss   cap_cmim w=16.28u l=16.28u
xcst8 mem   vss   cap_cmim w=16.28u l=16.28u
* estimated wiring to nine transconductors
xcw   mem   vss   cparasitic c=180f

.ends replica
