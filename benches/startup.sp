* ---------------------------------------------------------------------------
* startup.sp    TIA start-up, slow ramp and latch recovery
* ---------------------------------------------------------------------------

.include ../cells/core.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* ramp time, starting supply and initial node voltage; changed per run
.param ramp  = 1u
.param start = 0
.param held  = 0
VDD     vdd       0         pwl(0 {start} {ramp} {vdd})

* ---------------------------------------------------------------------------
* RF source
* ---------------------------------------------------------------------------
* 50 ohm differential, 25 ohm per leg
VSP     source_p  0         0
VSN     source_n  0         0
RSP     source_p  block_p   25
RSN     source_n  block_n   25
* DC blocks
CBP     block_p   rfp       1n
CBN     block_n   rfn       1n

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* quad gates from the ramping supply, one LO phase; sampler clock held
* low, tails off; dither inputs at a third of the ramping supply through
* the DAC's 3 kohm
VCLK    clk       0         0
BDITHER dither    0         v = v(vdd)/3
RDP     dither    dp        3k
RDN     dither    dn        3k
XCORE   rfp  rfn  vdd  0  dp  dn  clk  ifp  ifn  bit  vdd  0  core

* ---------------------------------------------------------------------------
* Initial state
* ---------------------------------------------------------------------------
* zero in the first run; the supply in the slow-ramp and latch runs
.ic v(xcore.bbp)={held} v(xcore.bbn)={held} v(ifp)={held} v(ifn)={held}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* A settling time is the last moment either output is 10 mV or more
* from its level at the end of the run.

.control
set num_threads=1

* 1 us ramp from zero
tran 2n 20u
meas tran final_p find v(ifp) at=20u
meas tran final_n find v(ifn) at=20u
meas tran supply find v(vdd) at=20u
set full_supply = $&supply
let error_p = abs(v(ifp) - final_p)
let error_n = abs(v(ifn) - final_n)
meas tran last_p when error_p=0.01 cross=last
meas tran last_n when error_n=0.01 cross=last
let settle_us = 1e6*(last_p gt last_n ? last_p : last_n)
let startup_cm_v = (final_p + final_n)/2
print startup_cm_v
* outputs that end away from vdd/3 have latched, not settled
if abs(startup_cm_v - supply/3) < 0.05
  print settle_us
else
  echo "startup: outputs latched after the 1 us ramp"
end

* 1 ms ramp from zero, inputs and outputs set to the full supply
alterparam ramp = 1m
alterparam held = $full_supply
reset
tran 100n 1.05m
meas tran final_p find v(ifp) at=1.05m
meas tran final_n find v(ifn) at=1.05m
let error_p = abs(v(ifp) - final_p)
let error_n = abs(v(ifn) - final_n)
meas tran last_p when error_p=0.01 cross=last
meas tran last_n when error_n=0.01 cross=last
let settle_slow_ramp_us = 1e6*((last_p gt last_n ? last_p : last_n) - 1m)
* already settled when the ramp ends
if settle_slow_ramp_us < 0
  let settle_slow_ramp_us = 0
end
let final_cm_v = (final_p + final_n)/2
let target_cm_v = $full_supply/3
print final_cm_v target_cm_v
if abs(final_cm_v - target_cm_v) < 0.05
  print settle_slow_ramp_us
else
  echo "startup: outputs latched after the 1 ms ramp"
end

* supply already up, inputs and outputs forced to it: the latched state
alterparam start = $full_supply
reset
tran 2n 20u
meas tran final_p find v(ifp) at=20u
meas tran final_n find v(ifn) at=20u
let error_p = abs(v(ifp) - final_p)
let error_n = abs(v(ifn) - final_n)
meas tran last_p when error_p=0.01 cross=last
meas tran last_n when error_n=0.01 cross=last
let latch_recovery_us = 1e6*(last_p gt last_n ? last_p : last_n)
let latch_final_cm_v = (final_p + final_n)/2
print latch_final_cm_v
if abs(latch_final_cm_v - $full_supply/3) < 0.05
  print latch_recovery_us
else
  echo "startup: outputs stayed latched"
end
.endc

.end
