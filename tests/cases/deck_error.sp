a deck with an unknown device
v1 a 0 1
x1 a 0 no_such_device
.control
op
echo "v_a = $&v(a)"
.endc
