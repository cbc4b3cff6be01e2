* ----------------------------------------------------------------------------
* settle.sp  settling of the whole channel after column enable
* ----------------------------------------------------------------------------
* CPU time: typ 4.5 min with KLU against 5.8 min with the Sparse solver, two
* runs side by side on a loaded machine (commit e037f82, 2026-12-22); with
* the Sparse solver typ 9.5 min, slow_cold 9.8 min, fast_hot 9.4 min (wall
* time in the local .ci/run of commit c358a87, 2026-12-21, on 8 cores shared
* with crossing runs)

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc
.include $ROOT/build/settle/stimulus.inc

* ---- supplies and references -------------------------------------------------
* The run starts from zero with the supplies ramping, because the operating
* point alone takes more than 30 minutes of gmin stepping at slow_cold. The
* lines hold the pixels at reset for 1.5 us while the bias lines come up.
vvdda  vdda 0 pwl(0 0 100n {vdd})
vvddd  vddd 0 pwl(0 0 100n {vddd})
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
vzero  vzero_drive 0 1.2
rzero  vzero_drive vzero 1k

* ---- sequencer lines ----------------------------------------------------------
* Column enable is held for 1 us a slot to find the final value, which the
* sequencer never does, so the lines come from sources through kit buffers.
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
xconv out held sample vddd vdda 0 converter

* ---- run ----------------------------------------------------------------------------
.save v(col_en) v(out)
* KLU takes a fifth off the run and moved the settling times by 0.02 ns.
.option klu
.tran 5n {settle_stop} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(col_en) v(out)
.endc

.end
