esd_pad: pad leakage and supply current
Xdut PAD VDD 0 esd_pad
Vdd VDD 0 {vdd}
Vpad PAD 0 {vdd * padhigh}

.param padhigh=0

.control
op
let pad_low = abs(i(vpad))
set pad_low = $&pad_low
let supply_ua = -i(vdd) * 1e6
echo i_vdd_ua = $&supply_ua

alterparam padhigh=1
reset
op
let pad_high = abs(i(vpad))
let leak_na = 1e9 * ((pad_high gt $pad_low) * pad_high + (pad_high le $pad_low) * $pad_low)
echo i_leak_na = $&leak_na
.endc
.end
