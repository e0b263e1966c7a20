a deck that prints a garbled value
v1 a 0 1
r1 a 0 1k
.control
op
echo "v_a = one"
.endc
