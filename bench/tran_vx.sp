VX bias bench of wien_gain
* ----------------------------------------------------------------------------
* tran_vx.sp   VX under the swing of OUT, rhigh against a pseudo-resistor
* ----------------------------------------------------------------------------

.param swing=0.4 vctrl0=0.6 vstep=0.1

* VCM, and the replica sinks of the INN pseudo-resistors at about the bias
* cell's current; INN is driven here, so they only need a bias
vdd   vdd 0 {vdd}
vcma  vcma 0 {vdd/2}
vcmb  vcmb 0 {vdd/2}
ipfa  pfa 0 300p
ippa  ppa 0 300p
ipfb  pfb 0 300p
ippb  ppb 0 300p

* OUT swings about VCM at 25 kHz, INN and INP follow at a third of it
vouta outa vcma sin(0 {swing} 25k)
vinna inna vcma sin(0 {swing/3} 25k)
voutb outb vcmb sin(0 {swing} 25k)
vinnb innb vcmb sin(0 {swing/3} 25k)

* VCTRL steps by vstep at 10 ms
vctrl vctrl 0 pwl(0 {vctrl0} 10m {vctrl0} 10.01m {vctrl0+vstep})

* copy a as drawn, VX from VCTRL through the rhigh chain
xga   vdd 0 outa inna inna vcma vctrl 0 0 0 0 0 pfa ppa wien_gain

* copy b fed through a pseudo-resistor in series with its VCTRL port: two
* PMOS in series with their gates on a replica diode-connected from VCTRL,
* as the INN pseudo-resistors are built, wells on VDD; the 20 MOhm rhigh
* inside is small beside them
xprb  prb prb vctrl vdd sg13_lv_pmos w=0.15u l=10u ng=1
iprb  prb 0 300p
xpb1  nb prb vctrl vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpb2  nb prb vb vdd sg13_lv_pmos w=0.15u l=20u ng=1
xgb   vdd 0 outb innb innb vcmb vb 0 0 0 0 0 pfb ppb wien_gain

.option gmin=1e-15

.control
tran 0.5u 20m
meas tran vxa_before avg v(xga.vx) from=8m to=10m
meas tran vxa_after avg v(xga.vx) from=18m to=20m
meas tran vxb_before avg v(xgb.vx) from=8m to=10m
meas tran vxb_after avg v(xgb.vx) from=18m to=20m
meas tran vc_before avg v(vctrl) from=8m to=10m
meas tran vc_after avg v(vctrl) from=18m to=20m
let rhigh_shift_mv = (vxa_before - vc_before) * 1000
let pseudo_shift_mv = (vxb_before - vc_before) * 1000
let rhigh_step = (vxa_after - vxa_before) / (vc_after - vc_before)
let pseudo_step = (vxb_after - vxb_before) / (vc_after - vc_before)
echo "rhigh_shift_mv = $&rhigh_shift_mv"
echo "pseudo_shift_mv = $&pseudo_shift_mv"
echo "rhigh_step = $&rhigh_step"
echo "pseudo_step = $&pseudo_step"
.endc

.end
