count_rc: a 1 us RC charged by a 1 V step, a short transient and a long one
V1 IN 0 pwl(0 0 1p 1)
R1 IN OUT 1k
C1 OUT 0 1n

.control
tran 10n 2u
meas tran v_tau find v(OUT) at=1u
echo v_tau_v = $&v_tau

reset
tran 10n 50u
meas tran v_end max v(OUT)
echo v_end_v = $&v_end
.endc
.end
