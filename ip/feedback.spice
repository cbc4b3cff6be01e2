* ----------------------------------------------------------------------------
* feedback.spice  summer feedback resistor, rppd with an rsil section
* ----------------------------------------------------------------------------

.subckt feedback out sum vss

* ---- rppd part -------------------------------------------------------------
* 22.9 kOhm, the bulk of R_F, matched to R_S in sheet and corner
xrpd  out   mid   vss rppd w=1u l=88.8u

* ---- rsil section ----------------------------------------------------------
* 2.1 kOhm, 8.5 % of R_F. rsil's +3100 ppm/K against rppd's +170 raises
* R_F by the 2/gm share's drift of R_eff, so the path gain holds over
* temperature. Its +-14 % corner spread adds to the gain's resistor part.
xrsl  mid   sum   vss rsil w=1u l=308u

.ends feedback
