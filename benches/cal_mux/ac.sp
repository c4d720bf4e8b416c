cal_mux: insertion loss, isolation and capacitance at 1 GHz, ports at VDD/2
Xdut IN_A IN_B OUT SEL VDD 0 cal_mux
Vdd VDD 0 {vdd}
Vsel SEL 0 {vdd * selhigh}
Vmid MID 0 {vdd / 2}

* a 50 ohm port on each pin, biased at mid-rail
Vpin_a PORT_IN_A MID dc 0 ac 0
Rin_a PORT_IN_A IN_A 50
Vpin_b PORT_IN_B MID dc 0 ac 0
Rin_b PORT_IN_B IN_B 50
Vpout PORT_OUT MID dc 0 ac 0
Rout PORT_OUT OUT 50

.param selhigh=0

.control
let omega = 2 * pi * 1e9

* a missing, infinite or nan loss or capacitance stops the run with an error as soon as it is measured
* only a finite value passes the test, since nan compares false and a missing vector makes the condition false

* SEL low, then high: each input driven in turn into OUT, S21 in dB below 0
foreach sel 0 1
  alterparam selhigh=$sel
  reset
  foreach pin in_a in_b
    alter vp{$pin} ac = 1
    ac lin 1 1e9 1e9
    let loss = -20 * log10(abs(2 * v(out)))
    if abs(loss) lt 1e300
      set loss_{$pin}_$sel = $&loss
    else
      echo Error: no finite loss from $pin with SEL at $sel
      quit 1
    end
    destroy
    alter vp{$pin} ac = 0
  end
end
let il_a = $loss_in_a_0
let il_b = $loss_in_b_1
let iso_a = $loss_in_a_1
let iso_b = $loss_in_b_0
let il_db = (il_a gt il_b) * il_a + (il_a le il_b) * il_b
let iso_db = (iso_a lt iso_b) * iso_a + (iso_a ge iso_b) * iso_b
echo il_db = $&il_db
echo iso_db = $&iso_db
echo il_a_db = $&il_a
echo il_b_db = $&il_b
echo iso_a_db = $&iso_a
echo iso_b_db = $&iso_b

* Im(Y)/omega at each pin, the other two pins held at mid-rail through 1 Mohm
foreach sel 0 1
  alterparam selhigh=$sel
  reset
  alter rin_a = 1meg
  alter rin_b = 1meg
  alter rout = 1meg
  foreach pin in_a in_b out
    alter r{$pin} = 50
    alter vp{$pin} ac = 1
    ac lin 1 1e9 1e9
    let current = (v(port_{$pin}) - v({$pin})) / 50
    let cap = 1e15 * imag(current / v({$pin})) / omega
    if abs(cap) lt 1e300
      set cap_{$pin}_$sel = $&cap
    else
      echo Error: no finite capacitance at $pin with SEL at $sel
      quit 1
    end
    destroy
    alter vp{$pin} ac = 0
    alter r{$pin} = 1meg
  end
end
echo c_on_in_a_ff = $cap_in_a_0
echo c_off_in_a_ff = $cap_in_a_1
echo c_on_in_b_ff = $cap_in_b_1
echo c_off_in_b_ff = $cap_in_b_0
echo c_on_out_a_ff = $cap_out_0
echo c_on_out_b_ff = $cap_out_1
.endc
.end
