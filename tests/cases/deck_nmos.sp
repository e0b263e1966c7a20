one diode-connected sg13_lv_nmos
vdd d 0 {vdd}
x1 d d 0 0 sg13_lv_nmos w=1u l=1u ng=1
.control
op
echo "i_d = $&i(vdd)"
.endc
