esd_pad: clamp gate during the +1 A event
Xdut PAD VDD 0 esd_pad
Iesd 0 PAD pwl(0 0 10n 1 110n 1 120n 0)

.control
tran 0.05n 200n
meas tran gate_cross when v(xdut.gate)=1 rise=1
let gate_1v_ns = gate_cross * 1e9
echo gate_1v_ns = $&gate_1v_ns
let drive = v(xdut.gate) / v(VDD)
meas tran drive_least min drive from=2n to=100n
let lag = v(VDD) - v(xdut.gate)
meas tran lag_max max lag from=2n to=100n
let gate_lag_mv = lag_max * 1e3
echo gate_lag_mv = $&gate_lag_mv
echo gate_drive_least = $&drive_least
meas tran gate_at_peak find v(xdut.gate) at=10n
meas tran rail_at_peak find v(VDD) at=10n
echo gate_at_10ns_v = $&gate_at_peak
echo rail_at_10ns_v = $&rail_at_peak
meas tran rail_flat max v(VDD) from=20n to=100n
echo rail_flat_v = $&rail_flat
.endc
.end
