* ----------------------------------------------------------------------------
* kernel.sp  kernel RMS error of the whole channel
* ----------------------------------------------------------------------------
* CPU time: the deck 1320 s and the whole kernel command 1365 s at typ with
* the four drawn blocks extracted, against 1333 s and 1367 s with the
* transconductor and bias as schematics, run side by side (`signoff sim
* signoff/conv.toml kernel --corner typ`, commits d6d9411 and 4100026,
* 2026-12-21, bench notes, section 17); the kernel command took 23.4 to
* 23.8 min a corner in the local .ci/run of commit d6d9411 on 8 cores

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/sequencer.inc
.include $ROOT/build/kernel/stimulus.inc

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

* ---- photodiodes ------------------------------------------------------------------
* 50 fF each, photocurrents from the stimulus file; the replica has nine units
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
* reltol 1e-3 halves the run against 1e-4, and moved the stored and held
* voltages of the first two frames by less than 0.4 mV at typ.
* KLU takes a quarter off the run against the default Sparse solver and
* moved no held output by more than 0.07 mV at typ. It breaks .noise, so it
* stays out of the decks that have one.
.option reltol=1e-3 klu
.save v(xchan.shutter_hv) v(sample) v(held)
+ v(xchan.mem0) v(xchan.mem1) v(xchan.mem2) v(xchan.mem3) v(xchan.mem4)
+ v(xchan.mem5) v(xchan.mem6) v(xchan.mem7) v(xchan.mem8)
+ v(vdda) v(vddd) i(vvdda) i(vvddd)
.tran 5n {kernel_stop} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata kernel.dat v(xchan.shutter_hv) v(sample) v(held)
+ v(xchan.mem0) v(xchan.mem1) v(xchan.mem2) v(xchan.mem3) v(xchan.mem4)
+ v(xchan.mem5) v(xchan.mem6) v(xchan.mem7) v(xchan.mem8)
wrdata supply.dat v(vdda) v(vddd) i(vvdda) i(vvddd)
.endc

.end
