* ----------------------------------------------------------------------------
* feedback.spice  summer feedback resistor, rppd with an rsil section
* ----------------------------------------------------------------------------

.subckt feedback out sum vss

* ---- rppd part -------------------------------------------------------------
* 23.0 kOhm, the bulk of R_F, on the same sheet as R_S so that their corners
* cancel
xrpd  out   mid   vss rppd w=1u l=89.2u

* ---- rsil section ----------------------------------------------------------
* 2.07 kOhm, 8.3 % of R_F. rsil's +3100 ppm/K against rppd's +170 raises R_F
* with the 2/gm share of R_eff, so the path gain holds over temperature. The
* length is centred on the worst case of the corners and crossings, and R_F
* comes out 0.2 % above 25 kOhm at typical to centre the path's gain.
* Drawn as two 0.5 um segments in series, which read within 5 Ohm of one
* 1/300 um section at every resistor corner and temperature.
xrsl1 mid   tap   vss rsil w=0.5u l=75.45u
xrsl2 tap   sum   vss rsil w=0.5u l=75.45u

.ends feedback
