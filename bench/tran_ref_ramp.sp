ramp bench of wien_ref
* ----------------------------------------------------------------------------
* tran_ref_ramp.sp   divider taps just after a supply ramp
* ----------------------------------------------------------------------------

* ramped divider and a settled copy on a steady supply
vramp ramp 0 pwl(0 0 10u {vdd})
xdut  ramp 0 tap1 tap2 tap3 wien_ref
vdd   vdd 0 {vdd}
xref  vdd 0 ref1 ref2 ref3 wien_ref

.control
tran 0.2u 30u
meas tran tap2_ramp_v find v(tap2) at=30u
meas tran tap2_settled_v find v(ref2) at=30u
let tap2_start_mv = (tap2_ramp_v - tap2_settled_v) * 1000
echo "tap2_start_mv = $&tap2_start_mv"
.endc

.end
