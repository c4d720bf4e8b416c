esd_pad: 1 A events into and out of PAD, then a supply ramp
Xdut PAD VDD 0 esd_pad

* +-1 A for 100 ns with 10 ns edges, VDD left open
Iesd 0 PAD pwl(0 0 10n {ipk} 110n {ipk} 120n 0)

* 0 to the corner's supply in 20 us, through Rsup, which is open during the events
Vramp RAMP 0 pwl(0 0 20u {vdd})
Rsup RAMP VDD {rsup}

.param ipk=1 rsup=1e12

.control
tran 0.1n 200n
meas tran pad_max max v(PAD)
meas tran rail_max max v(VDD)
echo v_pad_pos_v = $&pad_max
echo v_rail_peak_v = $&rail_max

alterparam ipk=-1
reset
tran 0.1n 200n
meas tran pad_min min v(PAD)
let pad_neg = abs(pad_min)
echo v_pad_neg_v = $&pad_neg

alterparam ipk=0
alterparam rsup=1m
reset
tran 10n 24u
let supply = -i(vramp)
meas tran supply_max max supply
let supply_ma = supply_max * 1e3
echo i_ramp_peak_ma = $&supply_ma
.endc
.end
