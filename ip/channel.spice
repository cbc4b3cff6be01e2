* ----------------------------------------------------------------------------
* channel.spice  top level of the 3x3 convolution channel
* ----------------------------------------------------------------------------

.subckt channel vdda vss vddd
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
+ ibias vzero out

* ---- level shifters ---------------------------------------------------------
xls_rst     rst_n   rst_n_hv   rst_hv       vddd vdda vss level_shifter
xls_shutter shutter shutter_hv shutter_n_hv vddd vdda vss level_shifter
xls_sink    sink_en sink_en_hv sink_en_n_hv vddd vdda vss level_shifter
xls_col     col_en  col_en_hv  col_en_n_hv  vddd vdda vss level_shifter

* ---- bias -------------------------------------------------------------------
xbias ibias vbn vbp vbt vcasn vcasp vpark vdda vss bias

* ---- pixels and replica ------------------------------------------------------
xpix0 pd0 mem0 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix1 pd1 mem1 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix2 pd2 mem2 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix3 pd3 mem3 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix4 pd4 mem4 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix5 pd5 mem5 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix6 pd6 mem6 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix7 pd7 mem7 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xpix8 pd8 mem8 rst_n_hv rst_hv shutter_hv shutter_n_hv sink_en_hv vbn vdda vss pixel
xrep  pdr memr shutter_hv shutter_n_hv sink_en_hv vbn vdda vss replica

* ---- transconductors -----------------------------------------------------------
xgm0 mem0 memr col_en_hv col_en_n_hv ia0 ib0 vbt vdda vss transconductor
xgm1 mem1 memr col_en_hv col_en_n_hv ia1 ib1 vbt vdda vss transconductor
xgm2 mem2 memr col_en_hv col_en_n_hv ia2 ib2 vbt vdda vss transconductor
xgm3 mem3 memr col_en_hv col_en_n_hv ia3 ib3 vbt vdda vss transconductor
xgm4 mem4 memr col_en_hv col_en_n_hv ia4 ib4 vbt vdda vss transconductor
xgm5 mem5 memr col_en_hv col_en_n_hv ia5 ib5 vbt vdda vss transconductor
xgm6 mem6 memr col_en_hv col_en_n_hv ia6 ib6 vbt vdda vss transconductor
xgm7 mem7 memr col_en_hv col_en_n_hv ia7 ib7 vbt vdda vss transconductor
xgm8 mem8 memr col_en_hv col_en_n_hv ia8 ib8 vbt vdda vss transconductor

* ---- multipliers -------------------------------------------------------------
xmul0 ia0 ib0 w0_0 w0_1 w0_2 w0_3 s0 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul1 ia1 ib1 w1_0 w1_1 w1_2 w1_3 s1 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul2 ia2 ib2 w2_0 w2_1 w2_2 w2_3 s2 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul3 ia3 ib3 w3_0 w3_1 w3_2 w3_3 s3 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul4 ia4 ib4 w4_0 w4_1 w4_2 w4_3 s4 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul5 ia5 ib5 w5_0 w5_1 w5_2 w5_3 s5 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul6 ia6 ib6 w6_0 w6_1 w6_2 w6_3 s6 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul7 ia7 ib7 w7_0 w7_1 w7_2 w7_3 s7 sum vbn vcasn vcasp vpark vdda vss multiplier
xmul8 ia8 ib8 w8_0 w8_1 w8_2 w8_3 s8 sum vbn vcasn vcasp vpark vdda vss multiplier

* ---- summer -------------------------------------------------------------------
xsum sum sum vzero out vbp vdda vss summer

* ---- wire loads ----------------------------------------------------------------
* Estimates for the routes across the array, dropped once the channel is drawn.
xcw_rst_n_hv      rst_n_hv      vss cparasitic c=150f
xcw_rst_hv        rst_hv        vss cparasitic c=150f
xcw_shutter_hv    shutter_hv    vss cparasitic c=150f
xcw_shutter_n_hv  shutter_n_hv  vss cparasitic c=150f
xcw_sink_en_hv    sink_en_hv    vss cparasitic c=150f
xcw_col_en_hv     col_en_hv     vss cparasitic c=200f
xcw_col_en_n_hv   col_en_n_hv   vss cparasitic c=200f
xcw_sum           sum           vss cparasitic c=100f
xcw_out           out           vss cparasitic c=50f

.ends channel
