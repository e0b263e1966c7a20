bias bench of wien_bias
* ----------------------------------------------------------------------------
* tran_bias.sp   branch currents and start-up from supply ramps
* ----------------------------------------------------------------------------

* settled copy, whose operating point gives the branch currents and whose VBP
* the ramped copies must reach
vdd   vdd 0 {vdd}
xb    vdd 0 vbp pi pv wien_bias
vpi   pi 0 {vdd/2}
vpv   pv 0 {vdd/2}
.nodeset v(vbp)={vdd-0.35}

* copies on supply ramps of 1 us, 10 us, 1 ms and 5 ms; their outputs follow
* half the ramp, so no output junction is forward biased on the way up
vr1   r1 0 pwl(0 0 1u {vdd})
vh1   h1 0 pwl(0 0 1u {vdd/2})
xr1   r1 0 vbp1 h1 h1 wien_bias
vr2   r2 0 pwl(0 0 10u {vdd})
vh2   h2 0 pwl(0 0 10u {vdd/2})
xr2   r2 0 vbp2 h2 h2 wien_bias
vr3   r3 0 pwl(0 0 1m {vdd})
vh3   h3 0 pwl(0 0 1m {vdd/2})
xr3   r3 0 vbp3 h3 h3 wien_bias
vr4   r4 0 pwl(0 0 5m {vdd})
vh4   h4 0 pwl(0 0 5m {vdd/2})
xr4   r4 0 vbp4 h4 h4 wien_bias

.control
op
let i_core_na = @n.xb.xmn1.nsg13_lv_nmos[ids] * 1e9
let i_bias_na = -i(vdd) * 1e9
let i_pr_inn_pa = i(vpi) * 1e12
let i_pr_vx_pa = i(vpv) * 1e12
let vbp_v = v(vbp)
echo "i_core_na = $&i_core_na"
echo "i_bias_na = $&i_bias_na"
echo "i_pr_inn_pa = $&i_pr_inn_pa"
echo "i_pr_vx_pa = $&i_pr_vx_pa"
echo "vbp_v = $&vbp_v"
tran 2u 8m
meas tran vbp1_end find v(vbp1) at=8m
meas tran vbp2_end find v(vbp2) at=8m
meas tran vbp3_end find v(vbp3) at=8m
meas tran vbp4_end find v(vbp4) at=8m
meas tran vbp_end find v(vbp) at=8m
let e1 = abs(vbp1_end - vbp_end)
let e2 = abs(vbp2_end - vbp_end)
let e3 = abs(vbp3_end - vbp_end)
let e4 = abs(vbp4_end - vbp_end)
let start_mv = max(max(e1, e2), max(e3, e4)) * 1000
echo "start_mv = $&start_mv"
.endc

.end
