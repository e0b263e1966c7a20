bias bench of wien_bias
* ----------------------------------------------------------------------------
* tran_bias.sp   branch currents and start-up from ramps and the zero state
* ----------------------------------------------------------------------------

* settled copy, whose operating point gives the branch currents and whose VBP
* the other copies must reach; each copy has its own divider for TAP1
vdd   vdd 0 {vdd}
vdr   vdr 0 {vdd}
xref  vdr 0 t1 t2 t3 wien_ref
xb    vdd 0 t1 vbp pf pn wien_bias
vpf   pf 0 {vdd/4}
vpn   pn 0 {vdd/4}
.nodeset v(vbp)={vdd-0.35}

* The default gmin of 1 pS leaks about 1 pA from every node, a fair part of
* the pseudo-resistor currents, and stalls the 1 us ramp at the source of the
* wide core device.
* 10 aF from every node to ground, because without it the time step
* collapsed on the held copy's divider at ff_hot_slow_rc on the extracted cells
.option gmin=1e-15 cshunt=1e-17

* copies on supply ramps of 1 us, 10 us, 1 ms and 5 ms; their outputs follow
* half the ramp, so no output junction is forward biased on the way up
vr1   r1 0 pwl(0 0 1u {vdd})
vh1   h1 0 pwl(0 0 1u {vdd/2})
xd1   r1 0 d1 dm1 dh1 wien_ref
xr1   r1 0 d1 vbp1 h1 h1 wien_bias
vr2   r2 0 pwl(0 0 10u {vdd})
vh2   h2 0 pwl(0 0 10u {vdd/2})
xd2   r2 0 d2 dm2 dh2 wien_ref
xr2   r2 0 d2 vbp2 h2 h2 wien_bias
vr3   r3 0 pwl(0 0 1m {vdd})
vh3   h3 0 pwl(0 0 1m {vdd/2})
xd3   r3 0 d3 dm3 dh3 wien_ref
xr3   r3 0 d3 vbp3 h3 h3 wien_bias
vr4   r4 0 pwl(0 0 5m {vdd})
vh4   h4 0 pwl(0 0 5m {vdd/2})
xd4   r4 0 d4 dm4 dh4 wien_ref
xr4   r4 0 d4 vbp4 h4 h4 wien_bias

* copy held in the zero-current state at the start, on a steady supply, so
* only the start-up circuit can bring it up
vz    z 0 {vdd}
xdz   z 0 dz dmz dhz wien_ref
xz    z 0 dz vbpz hz hz wien_bias
vhz   hz 0 {vdd/2}
.ic v(vbpz)={vdd} v(xz.vbn)=0

.control
op
let i_core_na = @n.xb.xmn1.nsg13_lv_nmos[ids] * 1e9
let i_bias_na = -i(vdd) * 1e9
let i_pr_fb_pa = -i(vpf) * 1e12
let vbp_v = v(vbp)
echo "i_core_na = $&i_core_na"
echo "i_bias_na = $&i_bias_na"
echo "i_pr_fb_pa = $&i_pr_fb_pa"
echo "vbp_v = $&vbp_v"
tran 2u 8m
meas tran vbp1_end find v(vbp1) at=8m
meas tran vbp2_end find v(vbp2) at=8m
meas tran vbp3_end find v(vbp3) at=8m
meas tran vbp4_end find v(vbp4) at=8m
meas tran vbpz_end find v(vbpz) at=8m
meas tran vbp_end find v(vbp) at=8m
let e1 = abs(vbp1_end - vbp_end)
let e2 = abs(vbp2_end - vbp_end)
let e3 = abs(vbp3_end - vbp_end)
let e4 = abs(vbp4_end - vbp_end)
let ez = abs(vbpz_end - vbp_end)
let start_mv = max(max(max(e1, e2), max(e3, e4)), ez) * 1000
echo "start_mv = $&start_mv"
.endc

.end
