ref bench of wien_ref
* ----------------------------------------------------------------------------
* ref.sp   operating point of the divider taps
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xdut  vdd 0 tap1 tap2 tap3 wien_ref

.control
op
let i_ref_na = -i(vdd) * 1e9
echo "tap_v = $&v(tap1)"
echo "tap2_v = $&v(tap2)"
echo "tap3_v = $&v(tap3)"
echo "i_ref_na = $&i_ref_na"
.endc

.end
