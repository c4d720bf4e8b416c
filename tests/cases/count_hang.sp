count_hang: an RC held to a 1 ps step over 10 ms, far longer than its guard
V1 IN 0 pwl(0 0 1p 1)
R1 IN OUT 1k
C1 OUT 0 1n

.control
tran 1p 10m
meas tran v_end max v(OUT)
echo v_end_v = $&v_end
.endc
.end
