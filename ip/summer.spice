* ----------------------------------------------------------------------------
* summer.spice  Miller two-stage summing amplifier with rppd feedback
* ----------------------------------------------------------------------------

.subckt summer sum gate vzero out vbp vdda vss

* ---- input stage -------------------------------------------------------------
* tail, four vbp units for 40 uA
xtail tail  vbp   vdda vdda sg13_hv_pmos w=40u  l=2u   ng=4

* gate drives the diode side of the mirror, so it is the inverting input.
* It is a pin of its own, which the channel ties to SUM, so that a testbench
* can break the loop there. 40 um2 per side keeps the pair near 1 mV of
* offset sigma.
xinn  n1    gate  tail vdda sg13_hv_pmos w=40u  l=1u   ng=4
xinp  n2    vzero tail vdda sg13_hv_pmos w=40u  l=1u   ng=4

* W/L of 8 gives the VGS of xdrv at 120 uA, for a systematic offset under
* 0.2 mV at every corner. 32 um2 per side for matching.
xldn  n1    n1    vss  vss  sg13_hv_nmos w=16u  l=2u   ng=2
xldp  n2    n1    vss  vss  sg13_hv_nmos w=16u  l=2u   ng=2

* ---- output stage ------------------------------------------------------------
* source, twelve vbp units for 120 uA, enough to drive 52 uA into R_F at 2.5 V
xsrc  out   vbp   vdda vdda sg13_hv_pmos w=120u l=2u   ng=12

* short channel for a high second pole against the 1 pF converter load
xdrv  out   n2    vss  vss  sg13_hv_nmos w=24u  l=0.5u ng=4

* ---- compensation ------------------------------------------------------------
* Miller capacitor 0.6 pF with 10 kOhm in series. The resistor places a
* left-half-plane zero near the unity-gain frequency, which holds the margin
* at 125 C with the converter load.
xcc   ccm   out   cap_cmim w=20u l=20u
xrz   n2    ccm   vss rppd w=1u l=40u

* ---- feedback ----------------------------------------------------------------
* R_F 25 kOhm at typical, rppd with an rsil section that tracks the pairs'
* 2/gm drift
xrf   out   sum   vss feedback

* C_F 0.45 pF, a closed-loop pole near 14 MHz. Its zero with R_F offsets the
* pole that R_F makes with about 1.1 pF on SUM (nine drawn multipliers and the
* input pair). 0.32 pF left 59.7 deg of phase margin at fast_hot.
xcf   out   sum   cap_cmim w=17.3u l=17.3u

.ends summer
