esd_pad: 2 kV human-body-model discharges into PAD in the four stress modes
Xdut PAD VDD VSS esd_pad

* 100 pF and 1.5 kohm, the human-body network of the ANSI/ESDA/JEDEC joint standard for HBM testing.
* The standard's text was not at hand: its current window into a short at 2 kV (1.20 to 1.48 A peak,
* 2 to 10 ns rise, 130 to 170 ns decay) was taken from a secondary source. 7.5 uH of series
* inductance gives 1.22 A, 8.6 ns and 150 ns into a short. The tester's stray capacitances are left out.
* A step into the uncharged capacitor is the same discharge as the charged capacitor switched onto PAD.
Vhbm CHARGE 0 pwl(0 0 0.1n {polarity * 2000})
Chbm CHARGE HBM1 100p
Lhbm HBM1 HBM2 7.5u
Rhbm HBM2 PAD 1.5k

* the grounded supply through 1 milliohm, the open one through 1 Gohm
Rvss VSS 0 {vssgrounded * 1m + (1 - vssgrounded) * 1g}
Rvdd VDD 0 {(1 - vssgrounded) * 1m + vssgrounded * 1g}

.param polarity=1 vssgrounded=1

.control
foreach grounded 1 0
  foreach polarity 1 -1
    set mode = pos
    if $polarity < 0
      set mode = neg
    end
    if $grounded > 0
      set mode = {$mode}_vss
    else
      set mode = {$mode}_vdd
    end
    alterparam polarity=$polarity
    alterparam vssgrounded=$grounded
    reset
    tran 0.5n 3u

    * pad against the grounded supply, gate against VSS
    * the rail as a magnitude, because where the diodes carry the event VDD only dips under VSS
    let pad = $polarity * v(PAD)
    let rail = abs(v(VDD) - v(VSS))
    let gate = v(xdut.gate) - v(VSS)
    let current = $polarity * i(lhbm)
    let pad_peak = vecmax(pad)
    let rail_peak = vecmax(rail)
    let current_peak = vecmax(current)

    * the last time point with the gate at 1 V or more, 0 when it never got there
    let gate_end = gate[length(gate) - 1]
    let gate_fall = vecmax(time * (gate ge 1))
    let rail_late = vecmax(rail * (time ge gate_fall))
    let fall_us = gate_fall * 1e6

    * a clamp still on at the stop leaves the late rail unseen, so the mode prints no figures
    if gate_end < 1
      echo hbm_pad_{$mode}_v = $&pad_peak
      echo hbm_rail_{$mode}_v = $&rail_peak
      echo hbm_rail_late_{$mode}_v = $&rail_late
      echo hbm_current_{$mode}_a = $&current_peak
      echo hbm_gate_fall_{$mode}_us = $&fall_us
    else
      echo hbm_pad_{$mode}_v = clamp-still-on
      echo hbm_rail_{$mode}_v = clamp-still-on
      echo hbm_rail_late_{$mode}_v = clamp-still-on
      echo hbm_current_{$mode}_a = clamp-still-on
      echo hbm_gate_fall_{$mode}_us = clamp-still-on
    end
  end
end
.endc
.end
