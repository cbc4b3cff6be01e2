* ----------------------------------------------------------------------------
* bias.spice  bias lines from the 10 uA reference
* ----------------------------------------------------------------------------

.subckt bias ibias vbn vbp vbt vcasn vcasp vpark vdda vss

* ---- reference diode -------------------------------------------------------
* Five vbn units take the 10 uA. The 20 kOhm and 2 pF filter (40 ns) trims
* the diode's noise, and the 2 pF holds vbn against the pixel sinks' kicks.
xref    ibias  ibias  vss    vss   sg13_hv_nmos w=10u  l=2u  ng=5
xrfilt  ibias  vbn    vss    rppd  w=0.5u l=40u
xcvbn   vbn    vss    cap_cmim w=36u l=36u

* ---- vbp, 4 uA into 0.4 of a unit ------------------------------------------
xsnkp   vbp    vbn    vss    vss   sg13_hv_nmos w=4u   l=2u  ng=2
xdiop   vbp    vbp    vdda   vdda  sg13_hv_pmos w=4u   l=2u
xcvbp   vdda   vbp    cap_cmim w=26u l=26u

* ---- vbt, 20 uA into two tails' worth of diode ----------------------------
* The nine held copies in the transconductors hang 27 pF on the line between
* slots. Five times the old current gives a 0.25 us time constant.
xsnkt   vbt    vbn    vss    vss   sg13_hv_nmos w=20u  l=2u  ng=10
xdiot   vbt    vbt    vdda   vdda  sg13_hv_pmos w=80u  l=4u  ng=8
xcvbt   vdda   vbt    cap_cmim w=36u l=36u

* ---- vcasp, 16 uA through 22 kOhm ------------------------------------------
* Sets 0.35 V across the return mirror devices. The replica cascode sits
* at the mirror's current density for 21 uA (|w| = 8).
* The 2 uA leg (175 kOhm, 8/1 um diode) left vcasp 0.35 V high 1.5 us after
* a supply ramp, on about 4 pF of cascode gates and decoupling, so current
* and width are eight times that and the resistor an eighth. The resistor is
* 0.25 um short of an eighth so that its 70 Ohm contacts keep the level.
xrcasp  vdda   pcas   vss    rppd  w=0.5u l=42.5u
xdiocp  vcasp  vcasp  pcas   vdda  sg13_hv_pmos w=64u  l=1u  ng=8
xsnkc   vcasp  vbn    vss    vss   sg13_hv_nmos w=16u  l=2u  ng=8
xcvcp   vdda   vcasp  cap_cmim w=26u l=26u

* ---- vcasn, 16 uA through 28.5 kOhm ----------------------------------------
* Sets 0.45 V under the copy cascodes, which keeps the copies 0.2 V clear of
* saturation at fast and hot, where the rppd is 10 % low. The replica
* cascode sits on the resistor, so its body effect matches the copies'.
* 16 uA charges the 5 pF of cascode decoupling in the nine multipliers. The
* resistor is 0.1 um short of a half of the 8 uA leg's for its contacts.
xsrcn   vcasn  vbp    vdda   vdda  sg13_hv_pmos w=16u  l=2u  ng=2
xdiocn  vcasn  vcasn  ncas   vss   sg13_hv_nmos w=12u  l=0.5u  ng=8
xrcasn  ncas   vss    vss    rppd  w=0.5u l=54.9u
xcvcn   vcasn  vss    cap_cmim w=26u l=26u

* ---- vpark, four copy units at the nominal slot current density -------------
xsrcpk  vpark  vbp    vdda   vdda  sg13_hv_pmos w=10.4u l=2u
xdiopk  vpark  vpark  vss    vss   sg13_hv_nmos w=32u  l=3.5u  ng=4
xcvpk   vpark  vss    cap_cmim w=26u l=26u

.ends bias
