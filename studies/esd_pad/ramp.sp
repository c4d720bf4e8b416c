esd_pad: supply ramp, supply current beside the clamp's own drain current
Xdut PAD VDD 0 esd_pad
Vramp VDD 0 pwl(0 0 20u {vdd})

.control
tran 10n 24u
let supply = -i(vramp)
let drain = i(v.xdut.vclamp)
meas tran supply_max max supply
meas tran drain_max max drain
let supply_ma = supply_max * 1e3
let drain_ma = drain_max * 1e3
echo i_ramp_peak_ma = $&supply_ma
echo i_clamp_peak_ma = $&drain_ma
.endc
.end
