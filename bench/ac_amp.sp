amp bench of wien_amp
* ----------------------------------------------------------------------------
* ac_amp.sp   open-loop gain, GBW and phase margin with the real loads
* ----------------------------------------------------------------------------

* Wien network and gain-network load at their sized values, in um
.param rs_l=617.545 c_side=46.010 leg_side=17.900 cb_side=104.580

* divider, bias and amplifier
vdd   vdd 0 {vdd}
xref  vdd 0 tap1 vcm tap3 wien_ref
xbias vdd 0 tap1 vbp pr_fb pr_inp wien_bias
vpf   pr_fb 0 {vdd/4}
xamp  vdd 0 inp inn out vbp wien_amp

* input on the DC level of VCM, loop closed at DC only; the loads return to
* the real VCM, whose AC swing must not reach the input
rcm   vcm vcm_dc 1e9
ccm   vcm_dc 0 1
vin   inp vcm_dc dc 0 ac 1
lfb   out inn 1e9
cfb   inn 0 1

* Wien series arm into its shunt arm
xrs   out ws 0 rhigh w=0.5u l={rs_l*1e-6}
xcs   ws wb cap_cmim w={c_side*1e-6} l={c_side*1e-6}
xrp   wb vcm 0 rhigh w=0.5u l={rs_l*1e-6}
xcp   wb vcm cap_cmim w={c_side*1e-6} l={c_side*1e-6}

* gain network with INN at AC ground, the heavier case: Cb into the varactor
* at its greatest capacitance
xcb   out vx cap_cmim w={cb_side*1e-6} l={cb_side*1e-6}
xcl   vx vcm cap_cmim w={leg_side*1e-6} l={leg_side*1e-6}
rvx   vx vcm 1e12

.nodeset v(vbp)={vdd-0.35}

.control
op
let i_total_ua = -i(vdd) * 1e6
let gm1_us = @n.xamp.xm2.nsg13_lv_pmos[gm] * 1e6
let tail_mv = (v(vdd) - v(xamp.tail)) * 1000
let out_v = v(out)
echo "i_total_ua = $&i_total_ua"
echo "gm1_us = $&gm1_us"
echo "tail_mv = $&tail_mv"
echo "out_v = $&out_v"
ac dec 100 1 100meg
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac gain_db find gain at=10
meas ac phase_dc find phase at=1
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
meas ac gain_10k find gain at=10k
let gbw_khz = 10 * 10^(gain_10k / 20)
let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf - 360 * floor(phase_dc / 360 + 0.5)
echo "gbw_khz = $&gbw_khz"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc

.end
