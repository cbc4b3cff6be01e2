* ----------------------------------------------------------------------------
* power.sp  supply power of the whole channel, all blocks on
* ----------------------------------------------------------------------------
* CPU time: typ 101 s with KLU against 130 s with the Sparse solver, two runs
* side by side on a loaded machine (commit e037f82, 2026-12-22)

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc
.include $ROOT/build/power/stimulus.inc

* ---- supplies and references -------------------------------------------------
* The run starts from zero with the supplies ramping, because the operating
* point alone takes more than 30 minutes of gmin stepping at slow_cold. The
* lines hold the pixels at reset for 1.5 us while the bias lines come up.
* The converter has a supply of its own, so that only the channel is counted.
vvdda  vdda 0 pwl(0 0 100n {vdd})
vvddd  vddd 0 pwl(0 0 100n {vddd})
vconv  vdda_converter 0 pwl(0 0 100n {vdd})
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
vzero  vzero_drive 0 1.2
rzero  vzero_drive vzero 1k

* ---- sequencer lines ----------------------------------------------------------
* Reset, shutter, sink and column enable all on, which the sequencer never
* asserts together, so this is the worst case of the supply current.
xbuf_rst     rst_n   rst_n_drive   vddd 0 sg13g2_buf_2
xbuf_shutter shutter shutter_drive vddd 0 sg13g2_buf_2
xbuf_sink    sink_en sink_en_drive vddd 0 sg13g2_buf_2
xbuf_col     col_en  col_en_drive  vddd 0 sg13g2_buf_2
xbuf_sample  sample  sample_drive  vddd 0 sg13g2_buf_2

* ---- photodiodes ------------------------------------------------------------------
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


* ---- channel and converter -------------------------------------------------------
xchan vdda 0 vddd
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pdr
+ rst_n shutter sink_en col_en
+ w0_0 w0_1 w0_2 w0_3 s0
+ w1_0 w1_1 w1_2 w1_3 s1
+ w2_0 w2_1 w2_2 w2_3 s2
+ w3_0 w3_1 w3_2 w3_3 s3
+ w4_0 w4_1 w4_2 w4_3 s4
+ w5_0 w5_1 w5_2 w5_3 s5
+ w6_0 w6_1 w6_2 w6_3 s6
+ w7_0 w7_1 w7_2 w7_3 s7
+ w8_0 w8_1 w8_2 w8_3 s8
+ ibias vzero out channel
xconv out held sample vddd vdda_converter 0 converter

* ---- run ----------------------------------------------------------------------------
* One test kernel a window with every line on, then a window of integration
* with column enable off, each averaged where the stimulus file says.
.save v(vdda) v(vddd) i(vvdda) i(vvddd)
* KLU takes a fifth off the run and moved no power figure.
.option klu
.tran 5n {power_stop} uic

.control
run
let window = 0
while window < power_windows
  let window_start = power_from_0 + window * (power_from_1 - power_from_0)
  let window_stop = power_to_0 + window * (power_to_1 - power_to_0)
  meas tran current_vdda avg i(vvdda) from=$&window_start to=$&window_stop
  meas tran current_vddd avg i(vvddd) from=$&window_start to=$&window_stop
  meas tran level_vdda avg v(vdda) from=$&window_start to=$&window_stop
  meas tran level_vddd avg v(vddd) from=$&window_start to=$&window_stop
  let power = -1000 * (level_vdda * current_vdda + level_vddd * current_vddd)
  if window < power_windows - 1
    echo "power_mw = $&power"
  else
    echo "integration_power_mw = $&power"
  end
  let window = window + 1
end
.endc

.end
