* ----------------------------------------------------------------------------
* freeze.sp  frozen storage levels, dark, full-white and lit CDS frames
* ----------------------------------------------------------------------------
* CPU time: fast_hot 13.1 min with KLU against 16.9 min with the Sparse
* solver, two runs side by side on a machine loaded with six other runs
* (commit e037f82, 2026-12-22). With the Sparse solver fast_hot took 13.0 min
* against 4.1 min without the lit CDS frame, two runs side by side (commits
* 2a8a812 and 1e608ff, 2026-12-22), so the frame adds about 9 min a corner.

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc
.include $ROOT/build/freeze/stimulus.inc

* ---- supplies and references -------------------------------------------------
* The run starts from zero with the supplies ramping, and the lines hold the
* pixels at reset for 1.5 us while the bias lines come up.
vvdda  vdda 0 pwl(0 0 100n {vdd})
vvddd  vddd 0 pwl(0 0 100n {vddd})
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
* Nothing switches through the 30 ms integrations, so steps of up to 200 us
* are allowed there. Every edge is a PWL breakpoint. At slow_cold, gear
* stops with a timestep too small at 0.68 us if it steps more than about
* 10 ns while the bias lines come up, so a dummy source sets a breakpoint
* every 5 ns for the first 2 us.
vpace  pace 0 pulse(0 1m 0 1n 1n 4n 10n 200)
rpace  pace 0 1meg
.save v(held) v(xchan.memr) v(xchan.mem0) v(xchan.mem1) v(xchan.mem2)
+ v(xchan.mem3) v(xchan.mem4) v(xchan.mem5) v(xchan.mem6) v(xchan.mem7) v(xchan.mem8)
+ v(xchan.xrep.sf) v(xchan.xpix0.sf) v(xchan.xpix1.sf) v(xchan.xpix2.sf) v(xchan.xpix3.sf)
+ v(xchan.xpix4.sf) v(xchan.xpix5.sf) v(xchan.xpix6.sf) v(xchan.xpix7.sf) v(xchan.xpix8.sf)
* KLU takes a fifth off the run and moved lowpass_error_pct by 0.001 %.
.option klu
.tran 5n {freeze_stop} 0 200u uic

.control
run

* read times are compared at full precision, because $& keeps only six
* significant digits, 10 ns at 30 ms
let dark_offset = time - dark_shutter
let white_offset = time - white_shutter
let dark_held_offset = time - dark_held
let white_held_offset = time - white_held
let white_freeze_offset = time - white_freeze

* frozen replica level, white frame less dark frame
meas tran replica_dark find v(xchan.memr) when dark_offset=0
meas tran replica_white find v(xchan.memr) when white_offset=0
let replica_shift_mv = 1000 * (replica_white - replica_dark)

* storage-node signals at the shutter's fall
let expected = 0
let index = 0
foreach node xchan.mem0 xchan.mem1 xchan.mem2 xchan.mem3 xchan.mem4 xchan.mem5 xchan.mem6 xchan.mem7 xchan.mem8
  set position = "$&index"
  meas tran node_dark find v($node) when dark_offset=0
  meas tran node_white find v($node) when white_offset=0
  let expected = expected + weight_{$position} * (node_dark - node_white) / 8
  let index = index + 1
end

* held lowpass output, white frame less dark frame, less the exact kernel
meas tran held_dark find v(held) when dark_held_offset=0
meas tran held_white find v(held) when white_held_offset=0
let lowpass_error_pct = 100 * ((held_white - held_dark) - expected) / 1.0
let lowpass_expected_v = expected

* replica movement in the freeze of the white frame
meas tran replica_at_freeze find v(xchan.memr) when white_freeze_offset=0
let replica_freeze_step_mv = 1000 * (replica_white - replica_at_freeze)

echo "replica_shift_mv = $&replica_shift_mv"
echo "lowpass_error_pct = $&lowpass_error_pct"
echo "lowpass_expected_v = $&lowpass_expected_v"
echo "replica_freeze_step_mv = $&replica_freeze_step_mv"

* ---- lit CDS frame -------------------------------------------------------------
* Differences are taken here and written in mV, because echo keeps six
* significant digits. tools/cds_figures.py applies the kernels.
let reset_offset = time - cds_reset_shutter
let signal_offset = time - cds_shutter
let return_offset = time - cds_return

* storage nodes at both shutter falls, and less their followers before the second
echo "node reset_v fall_mv unreturned_mv" > cds_nodes.txt
let index = 0
foreach source xchan.xpix0.sf xchan.xpix1.sf xchan.xpix2.sf xchan.xpix3.sf xchan.xpix4.sf xchan.xpix5.sf xchan.xpix6.sf xchan.xpix7.sf xchan.xpix8.sf
  set pixel = "$&index"
  meas tran node_reset find v(xchan.mem$pixel) when reset_offset=0
  meas tran node_signal find v(xchan.mem$pixel) when signal_offset=0
  meas tran node_late find v(xchan.mem$pixel) when return_offset=0
  meas tran source_late find v($source) when return_offset=0
  let fall_mv = 1000 * (node_reset - node_signal)
  let unreturned_mv = 1000 * (node_late - source_late)
  echo "$pixel $&node_reset $&fall_mv $&unreturned_mv" >> cds_nodes.txt
  let index = index + 1
end
meas tran node_reset find v(xchan.memr) when reset_offset=0
meas tran node_signal find v(xchan.memr) when signal_offset=0
meas tran node_late find v(xchan.memr) when return_offset=0
meas tran source_late find v(xchan.xrep.sf) when return_offset=0
let fall_mv = 1000 * (node_reset - node_signal)
let unreturned_mv = 1000 * (node_late - source_late)
echo "9 $&node_reset $&fall_mv $&unreturned_mv" >> cds_nodes.txt

* held output of each slot in both reads
echo "slot reset_v difference_mv" > cds_held.txt
let slot = 0
while slot < cds_slots
  set position = "$&slot"
  let reset_held_offset = time - cds_reset_held_{$position}
  let signal_held_offset = time - cds_held_{$position}
  meas tran held_reset find v(held) when reset_held_offset=0
  meas tran held_signal find v(held) when signal_held_offset=0
  let difference_mv = 1000 * (held_signal - held_reset)
  echo "$position $&held_reset $&difference_mv" >> cds_held.txt
  let slot = slot + 1
end
.endc

.end
