* ----------------------------------------------------------------------------
* multiplier.spice  4-bit signed current-mirror multiplier
* ----------------------------------------------------------------------------

.subckt multiplier ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda vss

* ---- coefficient complements -----------------------------------------------
* Static lines, so minimum inverters
xinv0p  w0_n  w0    vdda  vdda  sg13_hv_pmos w=2u  l=0.4u
xinv0n  w0_n  w0    vss   vss   sg13_hv_nmos w=1u  l=0.45u
xinv1p  w1_n  w1    vdda  vdda  sg13_hv_pmos w=2u  l=0.4u
xinv1n  w1_n  w1    vss   vss   sg13_hv_nmos w=1u  l=0.45u
xinv2p  w2_n  w2    vdda  vdda  sg13_hv_pmos w=2u  l=0.4u
xinv2n  w2_n  w2    vss   vss   sg13_hv_nmos w=1u  l=0.45u
xinv3p  w3_n  w3    vdda  vdda  sg13_hv_pmos w=2u  l=0.4u
xinv3n  w3_n  w3    vss   vss   sg13_hv_nmos w=1u  l=0.45u
xinvsp  s_n   s     vdda  vdda  sg13_hv_pmos w=2u  l=0.4u
xinvsn  s_n   s     vss   vss   sg13_hv_nmos w=1u  l=0.45u

* ---- sign steering ---------------------------------------------------------
* The sign swaps the inputs of the two diodes, so each copy array keeps one
* fixed output (SUM directly, or the return mirror). Switches carry up to
* 16 uA with a few mV across them.
xsgad   gd    s_n   ia    vss   sg13_hv_nmos w=2u  l=0.45u
xsgar   gr    s     ia    vss   sg13_hv_nmos w=2u  l=0.45u
xsgbd   gd    s     ib    vss   sg13_hv_nmos w=2u  l=0.45u
xsgbr   gr    s_n   ib    vss   sg13_hv_nmos w=2u  l=0.45u

* ---- direct diode, four units ----------------------------------------------
* Unit 8u x 3.5u (28 um^2) at 2.6 uA. The common-mode current times the
* two diodes' and copies' ratio error is most of the channel's offset, and
* the longer unit cuts it by area and by a lower gm/ID (W/L 2.3). 5 um
* would cut more but slows the diode node past 170 ns at typical. The diode is cascoded like its
* copies and has an always-on copy of their source switches, so every unit
* sees the same drain and source voltages.
xdds    sd    vdda  vss   vss   sg13_hv_nmos w=16u l=0.45u ng=4
xdd     xd    gd    sd    vss   sg13_hv_nmos w=32u l=3.5u  ng=4
xddc    gd    vcasn xd    vss   sg13_hv_nmos w=8u  l=0.5u  ng=4

* ---- direct copies into SUM ------------------------------------------------
* An unselected copy has its source switch open and its gate parked on vpark,
* near the slot level. Selecting it then takes little charge from the diode
* node, and no cascode gate ever moves.
xdc0    xd0   gd0   sd0   vss   sg13_hv_nmos w=8u  l=3.5u
xdc1    xd1   gd1   sd1   vss   sg13_hv_nmos w=16u l=3.5u  ng=2
xdc2    xd2   gd2   sd2   vss   sg13_hv_nmos w=32u l=3.5u  ng=4
xdc3    xd3   gd3   sd3   vss   sg13_hv_nmos w=64u l=3.5u  ng=8

* cascodes, short for little gate charge
xdk0    sum   vcasn xd0   vss   sg13_hv_nmos w=2u  l=0.5u
xdk1    sum   vcasn xd1   vss   sg13_hv_nmos w=4u  l=0.5u  ng=2
xdk2    sum   vcasn xd2   vss   sg13_hv_nmos w=8u  l=0.5u  ng=4
xdk3    sum   vcasn xd3   vss   sg13_hv_nmos w=16u l=0.5u  ng=8

* source switches, scaled with the copies so their drops match
xdss0   sd0   w0    vss   vss   sg13_hv_nmos w=4u  l=0.45u
xdss1   sd1   w1    vss   vss   sg13_hv_nmos w=8u  l=0.45u ng=2
xdss2   sd2   w2    vss   vss   sg13_hv_nmos w=16u l=0.45u ng=4
xdss3   sd3   w3    vss   vss   sg13_hv_nmos w=32u l=0.45u ng=8

* gate select and park, minimum for little injected charge
xdgs0   gd0   w0    gd    vss   sg13_hv_nmos w=1u  l=0.45u
xdgs1   gd1   w1    gd    vss   sg13_hv_nmos w=1u  l=0.45u
xdgs2   gd2   w2    gd    vss   sg13_hv_nmos w=1u  l=0.45u
xdgs3   gd3   w3    gd    vss   sg13_hv_nmos w=1u  l=0.45u
xdgp0   gd0   w0_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xdgp1   gd1   w1_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xdgp2   gd2   w2_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xdgp3   gd3   w3_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u

* ---- return diode, four units ----------------------------------------------
xdrs    sr    vdda  vss   vss   sg13_hv_nmos w=16u l=0.45u ng=4
xdr     xr    gr    sr    vss   sg13_hv_nmos w=32u l=3.5u  ng=4
xdrc    gr    vcasn xr    vss   sg13_hv_nmos w=8u  l=0.5u  ng=4

* ---- return copies into the PMOS mirror ------------------------------------
xrc0    xr0   gr0   sr0   vss   sg13_hv_nmos w=8u  l=3.5u
xrc1    xr1   gr1   sr1   vss   sg13_hv_nmos w=16u l=3.5u  ng=2
xrc2    xr2   gr2   sr2   vss   sg13_hv_nmos w=32u l=3.5u  ng=4
xrc3    xr3   gr3   sr3   vss   sg13_hv_nmos w=64u l=3.5u  ng=8

xrk0    ret   vcasn xr0   vss   sg13_hv_nmos w=2u  l=0.5u
xrk1    ret   vcasn xr1   vss   sg13_hv_nmos w=4u  l=0.5u  ng=2
xrk2    ret   vcasn xr2   vss   sg13_hv_nmos w=8u  l=0.5u  ng=4
xrk3    ret   vcasn xr3   vss   sg13_hv_nmos w=16u l=0.5u  ng=8

xrss0   sr0   w0    vss   vss   sg13_hv_nmos w=4u  l=0.45u
xrss1   sr1   w1    vss   vss   sg13_hv_nmos w=8u  l=0.45u ng=2
xrss2   sr2   w2    vss   vss   sg13_hv_nmos w=16u l=0.45u ng=4
xrss3   sr3   w3    vss   vss   sg13_hv_nmos w=32u l=0.45u ng=8

xrgs0   gr0   w0    gr    vss   sg13_hv_nmos w=1u  l=0.45u
xrgs1   gr1   w1    gr    vss   sg13_hv_nmos w=1u  l=0.45u
xrgs2   gr2   w2    gr    vss   sg13_hv_nmos w=1u  l=0.45u
xrgs3   gr3   w3    gr    vss   sg13_hv_nmos w=1u  l=0.45u
xrgp0   gr0   w0_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xrgp1   gr1   w1_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xrgp2   gr2   w2_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u
xrgp3   gr3   w3_n  vpark vss   sg13_hv_nmos w=1u  l=0.45u

* ---- PMOS return mirror ----------------------------------------------------
* Wide-swing cascode on both sides, 360 um^2 a side. Its ratio error is
* multiplied by the common-mode current and lands as offset, so it has 2.25
* times the first area. A W/L of 160 keeps the mirror saturated inside
* 0.35 V at 58 uA (w = -15, full swing).
xrmi    xpi   ret   vdda  vdda  sg13_hv_pmos w=240u l=1.5u ng=24
xrmo    xpo   ret   vdda  vdda  sg13_hv_pmos w=240u l=1.5u ng=24
xrki    ret   vcasp xpi   vdda  sg13_hv_pmos w=80u l=1u    ng=8
xrko    sum   vcasp xpo   vdda  sg13_hv_pmos w=80u l=1u    ng=8

* ---- return mirror standby -------------------------------------------------
* A standing 2 uA keeps the mirror on while no return copy conducts, so its
* input moves 0.2 V at a slot start instead of 0.7 V. An equal sink on SUM
* takes the mirrored 2 uA back out. The W/L of a vbn unit at nine times its
* area (36 um^2), since the two sinks' mismatch lands on SUM in all nine
* multipliers at every weight.
xrsb    xrb   vbn   vss   vss   sg13_hv_nmos w=6u  l=6u
xrsbc   ret   vcasn xrb   vss   sg13_hv_nmos w=2u  l=0.5u
xssb    xsb   vbn   vss   vss   sg13_hv_nmos w=6u  l=6u
xssbc   sum   vcasn xsb   vss   sg13_hv_nmos w=2u  l=0.5u

* ---- local decoupling ------------------------------------------------------
* Every multiplier of the channel switches in the same clock, so each holds
* its own 0.5 pF on the parking and cascode lines.
xcdpk   vpark vss   cap_cmim w=18u l=18u
xcdcn   vcasn vss   cap_cmim w=18u l=18u

.ends multiplier
