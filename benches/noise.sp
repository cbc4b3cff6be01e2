* ----------------------------------------------------------------------------
* noise.sp  output noise of the whole channel, lowpass kernel
* ----------------------------------------------------------------------------
* CPU time: typ 1.5 min, slow_cold 0.8 min, fast_hot 1.7 min (wall time of each
* run in the local .ci/run of commit c358a87, 2026-12-21, on 8 cores shared with crossing runs)
* The CDS estimate adds no analysis: typ at 125 C took 34.8 s of CPU time
* against 37.8 s without it, two runs side by side (commits e50943c and 1e608ff)

.include $ROOT/ip/channel.spice
.include $ROOT/benches/converter.inc

* ---- supplies and references -------------------------------------------------
vvdda  vdda 0 {vdd}
vvddd  vddd 0 {vddd}
ibias  vdda ibias 10u
rbias  vdda ibias 20meg
vzero  vzero_drive 0 dc 1.2 ac 1
rzero  vzero_drive vzero 1k

* ---- lines at DC ----------------------------------------------------------------
* The storage nodes have no DC path once the shutter is closed, so .noise runs
* with the pixels tracking (reset on, shutter open, sink on) and column
* enable on. The pixels' own noise is then counted in .noise as well as in the
* kTC terms below, which overstates it.
vrst_n    rst_n_drive   0 0
vshutter  shutter_drive 0 {vddd}
vsink_en  sink_en_drive 0 {vddd}
vcol_en   col_en_drive  0 {vddd}
vsample   sample_drive  0 0
xbuf_rst     rst_n   rst_n_drive   vddd 0 sg13g2_buf_2
xbuf_shutter shutter shutter_drive vddd 0 sg13g2_buf_2
xbuf_sink    sink_en sink_en_drive vddd 0 sg13g2_buf_2
xbuf_col     col_en  col_en_drive  vddd 0 sg13g2_buf_2
xbuf_sample  sample  sample_drive  vddd 0 sg13g2_buf_2

* ---- lowpass kernel ----------------------------------------------------------------
vs0   s0   0 0
vw0_0 w0_0 0 {vdd}
vw0_1 w0_1 0 0
vw0_2 w0_2 0 0
vw0_3 w0_3 0 0
vs1   s1   0 0
vw1_0 w1_0 0 0
vw1_1 w1_1 0 {vdd}
vw1_2 w1_2 0 0
vw1_3 w1_3 0 0
vs2   s2   0 0
vw2_0 w2_0 0 {vdd}
vw2_1 w2_1 0 0
vw2_2 w2_2 0 0
vw2_3 w2_3 0 0
vs3   s3   0 0
vw3_0 w3_0 0 0
vw3_1 w3_1 0 {vdd}
vw3_2 w3_2 0 0
vw3_3 w3_3 0 0
vs4   s4   0 0
vw4_0 w4_0 0 0
vw4_1 w4_1 0 0
vw4_2 w4_2 0 {vdd}
vw4_3 w4_3 0 0
vs5   s5   0 0
vw5_0 w5_0 0 0
vw5_1 w5_1 0 {vdd}
vw5_2 w5_2 0 0
vw5_3 w5_3 0 0
vs6   s6   0 0
vw6_0 w6_0 0 {vdd}
vw6_1 w6_1 0 0
vw6_2 w6_2 0 0
vw6_3 w6_3 0 0
vs7   s7   0 0
vw7_0 w7_0 0 0
vw7_1 w7_1 0 {vdd}
vw7_2 w7_2 0 0
vw7_3 w7_3 0 0
vs8   s8   0 0
vw8_0 w8_0 0 {vdd}
vw8_1 w8_1 0 0
vw8_2 w8_2 0 0
vw8_3 w8_3 0 0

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

* ---- held tail lines ------------------------------------------------------------
* With column enable on, each transconductor's held tail line has no DC path,
* and the operating point would leave it near VDDA. In a slot it holds what it
* sampled from vbt, so 100 MOhm to vbt sets that level here, within a few mV
* against the junction leakage. Its noise falls off above 530 Hz on the 3 pF
* hold capacitor and is common to both tails.
rheld0 xchan.xgm0.vbl xchan.vbt 1e8
rheld1 xchan.xgm1.vbl xchan.vbt 1e8
rheld2 xchan.xgm2.vbl xchan.vbt 1e8
rheld3 xchan.xgm3.vbl xchan.vbt 1e8
rheld4 xchan.xgm4.vbl xchan.vbt 1e8
rheld5 xchan.xgm5.vbl xchan.vbt 1e8
rheld6 xchan.xgm6.vbl xchan.vbt 1e8
rheld7 xchan.xgm7.vbl xchan.vbt 1e8
rheld8 xchan.xgm8.vbl xchan.vbt 1e8

* temperature probe for the kTC terms, loaded by nothing
btemp temperature 0 v=temper

* one rppd resistor of R_F's size, to check that the kit's model is noisy
icheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 rppd w=1u l=97.1u

* The operating point stopped on a singular matrix at the joints of the
* transconductor's R_S segments, which join resistor terminals only. A
* 1000 TOhm shunt from every node gives them a conductance from the start,
* and is kept that high because 1 TOhm moved the offset bench's results.
.option rshunt=1e15

* ---- run ----------------------------------------------------------------------------
.control
op
echo "held_line_v = $&v(xchan.xgm0.vbl)"
echo "tail_line_v = $&v(xchan.vbt)"
let kelvin = v(temperature) + 273.15
noise v(out) vzero dec 20 1k 1g 1
setplot noise2
let circuit_v2 = onoise_total^2

* sampled kTC, photodiode reset and storage, referred to the output with the
* lowpass weights: sqrt(36)/8 for the pixels, 16/8 for the replica
let kt = 1.380649e-23 * kelvin
let pixel_v2 = kt / 50e-15 + kt / 400e-15
let replica_v2 = kt / 450e-15 + kt / 3.6e-12
let ktc_v2 = (36 / 64) * pixel_v2 + 4 * replica_v2

let noise_mv = 1000 * sqrt(circuit_v2 + ktc_v2)
let circuit_mv = 1000 * onoise_total
let ktc_mv = 1000 * sqrt(ktc_v2)
echo "estimate from .noise plus kTC: ngspice has no periodic noise analysis"
echo "noise_mv = $&noise_mv"
echo "circuit_noise_mv = $&circuit_mv"
echo "ktc_noise_mv = $&ktc_mv"

* CDS result, two reads of the same window, counted as independent. A
* pixel's photodiode is not reset between the reads, so its reset kTC cancels
* and is left out. The replica's reset is held on, which samples its
* photodiode afresh at each read, so the whole replica term counts twice.
let cds_ktc_v2 = 2 * ((36 / 64) * kt / 400e-15 + 4 * replica_v2)
let cds_noise_mv = 1000 * sqrt(2 * circuit_v2 + cds_ktc_v2)
echo "CDS estimate from .noise plus kTC of two reads"
echo "cds_noise_mv = $&cds_noise_mv"

* rppd thermal noise against 4kTR at 1 MHz
set kt_value = "$&kt"
setplot op1
let r_check = v(rcheck) / 1u
set r_value = "$&r_check"
noise v(rcheck) icheck lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2 / (4 * $kt_value * $r_value)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc

.end
