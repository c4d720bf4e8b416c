esd_pad: pad capacitance at 1 GHz over the pad bias, rails powered
Xdut PAD VDD 0 esd_pad
Vdd VDD 0 {vdd}
Vpad PAD 0 dc 0 ac 1

.control
set worst = 0
set worst_bias = 0
foreach bias 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alter vpad dc = $bias
  ac lin 1 1e9 1e9
  let cap_ff = 1e15 * imag(-i(vpad)) / (2 * pi * 1e9)
  if cap_ff gt $worst
    set worst = $&cap_ff
    set worst_bias = $bias
  end
  destroy
end
echo c_pad_ff = $worst
echo c_pad_bias_v = $worst_bias
.endc
.end
