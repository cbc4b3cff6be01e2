* ----------------------------------------------------------------------------
* bias.sp  bias lines after a supply ramp
* ----------------------------------------------------------------------------
* CPU time: 55 s a corner with KLU and the extraction, three corners side by
* side (signoff sim of the extracted block at commit efed0f2, 2026-12-22);
* 202 s for the three corners one after another in the local .ci/run of
* commit aae2bc3

.include $ROOT/ip/transconductor.spice
.include $ROOT/ip/multiplier.spice

* ---- supplies and reference -----------------------------------------------
* The supply ramps over 100 ns as in the kernel deck, whose sequencer starts
* its first frame 1.5 us into the run. Every bias line must be settled then.
.param ramp = 100n
* The reference current comes from a source on VDDA, so it rises with the
* supply rather than starting the diode before VDDA is up.
vvdda  vdda 0 pwl(0 0 {ramp} {vdd})
ibias  vdda ibias pwl(0 0 {ramp} 10u)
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
* Nine instances, not m=9, because m on a subcircuit multiplies its
* transistors but not the cap_cmim inside it.
xgm1   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm2   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm3   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm4   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm5   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm6   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm7   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm8   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor
xgm9   mem mem col_en col_en_n ia ib vbt vdda 0 transconductor

* ---- vbn, vcasn, vcasp and vpark, nine multipliers --------------------------
* Weights at zero, so every copy gate is parked on vpark, with SUM held at
* the summer's 1.2 V through 1 kOhm.
vwgt   wgt_drive 0 0
rwgt   wgt_drive wgt 1k
vsum   sum_drive 0 pwl(0 0 {ramp} 1.2)
rsum   sum_drive sum 1k
* Nine instances, so that each multiplier's decoupling on vpark and vcasn
* counts.
xmul1  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul2  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul3  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul4  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul5  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul6  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul7  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul8  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier
xmul9  ia ib wgt wgt wgt wgt wgt sum vbn vcasn vcasp vpark vdda 0 multiplier

* ---- vbn, pixel and replica sinks -----------------------------------------
* Nine pixel units and the replica's nine, saturated as in a reset
xsinks vdda vbn 0 0 sg13_hv_nmos w=36u l=2u ng=18

* ---- vbp, summer tail and output source -------------------------------------
* Drains at ground keep both saturated, as they are in the summer.
xstail 0 vbp vdda vdda sg13_hv_pmos w=40u  l=2u ng=4
xssrc  0 vbp vdda vdda sg13_hv_pmos w=120u l=2u ng=12

* ---- solver -------------------------------------------------------------------
* The Sparse solver takes minutes a microsecond on the nine identical
* multipliers at slow_cold. KLU gave the same figures at typ and fast_hot,
* and the same levels to six digits over the first microsecond at slow_cold.
.option klu

* ---- measurement -------------------------------------------------------------
.control
save vbn vbp vbt vcasn vcasp vpark
tran 2n 12u

* settled level, error at the first frame, time to stay within 3 mV
let start_error_mv = 0
let start_time_us = 0
foreach line vbn vbp vbt vcasn vcasp vpark
  meas tran level_$line avg v($line) from=11u to=12u
  meas tran start_$line find v($line) at=1.5u
  let {$line}_v = level_$line
  let {$line}_error_mv = 1000*abs(start_$line - level_$line)
  let deviation_$line = abs(v($line) - level_$line)
  meas tran within_$line when deviation_$line=3m cross=last
  let {$line}_settle_us = 1e6*within_$line
  let error_mv = {$line}_error_mv
  if error_mv > start_error_mv
    let start_error_mv = error_mv
  end
  let settle_us = {$line}_settle_us
  if settle_us > start_time_us
    let start_time_us = settle_us
  end
  print {$line}_v {$line}_error_mv {$line}_settle_us
end
print start_error_mv start_time_us
.endc

.end
