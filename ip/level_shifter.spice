* ----------------------------------------------------------------------------
* level_shifter.spice  VDDD to VDDA cross-coupled level shifter
* ----------------------------------------------------------------------------

.subckt level_shifter in out out_n vddd vdda vss

* ---- input complement on VDDD ------------------------------------------------
* sizes of sg13g2_inv_1
xinp  in_n   in     vddd vddd sg13_lv_pmos w=1.12u l=0.13u
xinn  in_n   in     vss  vss  sg13_lv_nmos w=0.74u l=0.13u

* ---- cross-coupled core ------------------------------------------------------
* The pull-downs see only 1.08 V of gate drive at slow and cold, so they are
* wide and the keepers long, about 5:1 against a keeper at VDDA of 3.6 V.
xpdn  core_n in     vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xpdp  core   in_n   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xkpn  core_n core   vdda vdda sg13_hv_pmos w=1u   l=2u
xkpp  core   core_n vdda vdda sg13_hv_pmos w=1u   l=2u

* ---- output buffers ----------------------------------------------------------
* Each output is taken from the opposite core node through three stages, so
* the output that rises follows the fast pull-down and leads the one that
* falls by about 1 ns. The pixel relies on this order to release its reset
* before the compensation dummy turns on.

* light first stage, to keep the core fast
xa1p  a1     core_n vdda vdda sg13_hv_pmos w=2u   l=0.4u
xa1n  a1     core_n vss  vss  sg13_hv_nmos w=1u   l=0.45u
* taper of about 3
xa2p  a2     a1     vdda vdda sg13_hv_pmos w=5u   l=0.4u
xa2n  a2     a1     vss  vss  sg13_hv_nmos w=2.5u l=0.45u
* 0.5 pF of column enable, at most 2.1 ns from the input at any corner
xa3p  out    a2     vdda vdda sg13_hv_pmos w=16u  l=0.4u ng=4
xa3n  out    a2     vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2

xb1p  b1     core   vdda vdda sg13_hv_pmos w=2u   l=0.4u
xb1n  b1     core   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xb2p  b2     b1     vdda vdda sg13_hv_pmos w=5u   l=0.4u
xb2n  b2     b1     vss  vss  sg13_hv_nmos w=2.5u l=0.45u
xb3p  out_n  b2     vdda vdda sg13_hv_pmos w=16u  l=0.4u ng=4
xb3n  out_n  b2     vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2

.ends level_shifter
