* ----------------------------------------------------------------------------
* bias.sp  bias lines after a supply ramp
* ----------------------------------------------------------------------------
* CPU time: typ 27 s, slow_cold 29 s with the extraction (signoff sim of the
* extracted block, 2026-12-21)

.include $ROOT/ip/transconductor.spice
.include $ROOT/ip/multiplier.spice

* ---- supplies and reference -----------------------------------------------
* The supply ramps over 100 ns as in the kernel deck, whose sequencer starts
* its first frame 1.5 us into the run. Every bias line must be settled then.
.param ramp = 100n
vvdda  vdda 0 pwl(0 0 {ramp} {vdd})
ibias  vdda ibias 10u
rbias  vdda ibias 20meg

* ---- device under test -----------------------------------------------------
xbias  ibias vbn vbp vbt vcasn vcasp vpark vdda 0 bias

* ---- vbt, nine transconductors between slots --------------------------------
* Column enable low, so each hold switch is on and its 3 pF copy hangs on
* vbt with the gated tails, and the keep-alive currents flow into the
* multipliers. The storage nodes sit at a dark level that follows the ramp.
vcol   col_drive 0 0
rcol   col_drive col_en 1k
rcoln  vdda col_en_n 1k
vmem   mem_drive 0 pwl(0 0 {ramp} {vdd - 1.2})
rmem   mem_drive mem 1k
xgm    mem mem col_en col_en_n ia ib vbt vdda 0 transconductor m=9

* ---- vbn, vcasn, vcasp and vpark, nine multipliers --------------------------
* Weights at zero, so every copy gate is parked on vpark, with SUM held at
* the summer's 1.2 V through 1 kOhm.
vwgt   wgt_drive 0 0
rwgt   wgt_drive wgt 1k
vsum   sum_drive 0 pwl(0 0 {ramp} 1.2)
rsum   sum_drive sum 1k
xmul   ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier m=9

* ---- vbn, pixel and replica sinks -----------------------------------------
* Nine pixel units and the replica's nine, saturated as in a reset
xsinks vdda vbn 0 0 sg13_hv_nmos w=36u l=2u ng=18

* ---- vbp, summer tail and output source -------------------------------------
* Drains at ground keep both saturated, as they are in the summer.
xstail 0 vbp vdda vdda sg13_hv_pmos w=40u  l=2u ng=4
xssrc  0 vbp vdda vdda sg13_hv_pmos w=120u l=2u ng=12

* ---- measurement -------------------------------------------------------------
.control
save vbn vbp vbt vcasn vcasp vpark
tran 2n 12u

* settled level over the last microsecond, error at the first frame
let start_error_mv = 0
foreach line vbn vbp vbt vcasn vcasp vpark
  meas tran level_$line avg v($line) from=11u to=12u
  meas tran start_$line find v($line) at=1.5u
  let {$line}_v = level_$line
  let {$line}_error_mv = 1000*abs(start_$line - level_$line)
  let error_mv = {$line}_error_mv
  if error_mv > start_error_mv
    let start_error_mv = error_mv
  end
  print {$line}_v {$line}_error_mv
end
print start_error_mv
.endc

.end
