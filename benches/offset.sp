* ----------------------------------------------------------------------------
* offset.sp  single-read and CDS offsets of a dark CDS frame
* ----------------------------------------------------------------------------
* CPU time: the nominal sample at typ took 67.3 s with KLU against 82.8 s
* with the Sparse solver, two runs side by side (commit e037f82, 2026-12-22),
* and the 30 samples 2322 s with KLU, five at a time beside two freeze runs.
* With the Sparse solver the CDS sample took 79.7 s against 73.0 s for the
* normal frame of two slots that it replaced (commits 1d032fe and 1e608ff),
* and 1103 time points against 1051.

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc
.include $ROOT/build/offset/stimulus.inc

* ---- supplies and references -------------------------------------------------
* The samples run at typical only, where the operating point converges in
* seconds, so the run starts from it with the pixels held at reset.
vvdda  vdda 0 {vdd}
vvddd  vddd 0 {vddd}
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
vzero  vzero_drive 0 1.2
rzero  vzero_drive vzero 1k

* ---- sequencer lines ----------------------------------------------------------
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
* One dark CDS frame at the shortest setting, a Laplace slot on the reset
* levels and one on the signals, each held from the rising edge of sample
* and read where the stimulus file says.
.save v(held)
.option reltol=1e-3
* KLU takes a fifth off the sample and moved the CDS difference by 1 uV.
.option klu
* The operating point stopped on a singular matrix at the joints of the
* transconductor's R_S segments, which join resistor terminals only, so
* every node gets a shunt. 100 TOhm lets every mismatch sample converge.
* 1000 TOhm did not, and 1 TOhm moved the dark lowpass by 16 mV and took
* the offset sigma from 9.5 to 19 mV with the transconductor's schematic.
.option rshunt=1e14
.tran 5n {offset_stop}

.control
run
meas tran held_reset find v(held) at=$&offset_read_0
meas tran held_signal find v(held) at=$&offset_read_1
let offset_mv = 1000 * (held_signal - 1.2)
let cds_offset_mv = 1000 * (held_signal - held_reset)
echo "offset_mv = $&offset_mv"
echo "cds_offset_mv = $&cds_offset_mv"
.endc

.end
