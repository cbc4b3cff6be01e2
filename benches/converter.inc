* ----------------------------------------------------------------------------
* converter.inc  converter input model, track and hold
* ----------------------------------------------------------------------------

.subckt converter in held sample vddd vdda vss

* strobe to VDDA
xshift sample hold hold_n vddd vdda vss level_shifter

* track switch
* The NMOS alone cuts off near 1.9 V at slow and cold, so the PMOS carries the
* top of the range. Worst on-resistance there is 2.5 kOhm near 2.0 V (2.1 kOhm
* at 2.2 V). Kept small because its charge lands on the held value: the step at
* the sampling edge runs from -4.8 to +3.4 mV over a 0.7 to 2.2 V output.
xswn in hold_n held vss  sg13_hv_nmos w=2u l=0.45u
xswp in hold   held vdda sg13_hv_pmos w=4u l=0.4u

* hold capacitor, 1 pF
xhold held vss cap_cmim w=25.82u l=25.82u

.ends converter
