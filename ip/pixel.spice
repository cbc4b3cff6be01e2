* ----------------------------------------------------------------------------
* pixel.spice  global-shutter pixel with storage capacitor
* ----------------------------------------------------------------------------

.subckt pixel pd mem rst_n rst shutter shutter_n sink_en vbn vdda vss

* hard reset with charge compensation
* The dummy has half the reset device's width, with source and drain both on
* pd, so it takes back the channel and overlap charge that the release puts
* on pd.
xrst  pd    rst_n vdda  vdda sg13_hv_pmos w=0.6u  l=0.4u
xdum  pd    rst   pd    vdda sg13_hv_pmos w=0.3u  l=0.4u

* source follower with switched sink
xsf   vdda  pd    sf    vss  sg13_hv_nmos w=4u    l=1u
xsw   sf    sink_en tail vss sg13_hv_nmos w=1u    l=0.45u
xsink tail  vbn   vss   vss  sg13_hv_nmos w=2u    l=2u

* shutter
xshn  sf    shutter   mem vss  sg13_hv_nmos w=1u l=0.45u
xshp  sf    shutter_n mem vdda sg13_hv_pmos w=1u l=0.4u

* storage
xcst  mem   vss   cap_cmim w=16.28u l=16.28u
xcw   mem   vss   cparasitic c=20f

.ends pixel
