* probe that prints a garbled figure
v1 a 0 1
r1 a 0 1k
.control
op
echo "vsg_v = 0.3x5"
.endc
.end
