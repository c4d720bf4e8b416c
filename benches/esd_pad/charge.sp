esd_pad: pad capacitance from a slow charge ramp, rails powered
Xdut PAD VDD 0 esd_pad
Vdd VDD 0 {vdd}

* held at 0 V for 1 us, then 1 V/us up to 3.3 V
Vpad PAD 0 pwl(0 0 1u 0 4.3u 3.3)

.control
tran 2n 4.3u
let cap_ff = 1e15 * (-i(vpad)) / 1e6
meas tran charge_low find cap_ff at=1.5u
meas tran charge_mid find cap_ff at=2.65u
meas tran charge_high find cap_ff at=4.28u
echo c_ramp_0v5_ff = $&charge_low
echo c_ramp_1v65_ff = $&charge_mid
echo c_ramp_3v28_ff = $&charge_high
.endc
.end
