cal_mux: on-resistance of either path over the input 0 to 3.3 V
Xdut IN_A IN_B OUT SEL VDD 0 cal_mux
Vdd VDD 0 {vdd}
Vsel SEL 0 {vdd * selhigh}
Va IN_A 0 0
Vb IN_B 0 0

* OUT follows the swept input, offset by Vstep
Efollow FOLLOW 0 vol='v(IN_A) + v(IN_B)'
Vstep FOLLOW OUT 5m

.param selhigh=0

.control
* each path is swept with OUT 5 mV below and 5 mV above the input, so that junction leakage drops out
dc va 0 3.3 0.025
set a_high = $curplot
alter vstep dc = -5m
dc va 0 3.3 0.025
set a_low = $curplot

alterparam selhigh=1
reset
dc vb 0 3.3 0.025
set b_high = $curplot
alter vstep dc = -5m
dc vb 0 3.3 0.025
set b_low = $curplot

let vin = {$a_high}.v(in_a)
let r_a = 0.01 / ({$a_low}.i(va) - {$a_high}.i(va))
let r_b = 0.01 / ({$b_low}.i(vb) - {$b_high}.i(vb))
let r_worse = (r_a gt r_b) * r_a + (r_a le r_b) * r_b

* the peak starts from the first point, so that a reversed sign reads negative, never 0
let index = 1
let peak = r_worse[0]
let peak_v = vin[0]
let points = length(vin)
while index < points
  if r_worse[index] gt peak
    let peak = r_worse[index]
    let peak_v = vin[index]
  end
  let index = index + 1
end
let half = vecmax(v(vdd)) / 2
meas dc r_on_mid_ohm find r_worse at=$&half

let a_max = vecmax(r_a)
let b_max = vecmax(r_b)

* a missing, infinite or nan value stops the run with an error
* only a finite value passes the test, since nan compares false and a missing vector makes the condition false
* both sweeps are tested at every point, because the peak search and vecmax step over a nan
foreach name r_a r_b r_on_mid_ohm peak peak_v a_max b_max points
  if vecmin(abs($name) lt 1e300)
    continue
  end
  echo Error: $name is missing or not finite
  quit 1
end

echo r_on_max_ohm = $&peak
echo r_on_peak_v = $&peak_v
echo r_on_a_max_ohm = $&a_max
echo r_on_b_max_ohm = $&b_max
echo r_on_points = $&points
.endc
.end
