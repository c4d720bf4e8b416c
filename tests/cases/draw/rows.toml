# test case, not a product switch: rows for the draw study's reader, one of each sense
[[spec]]
name = "pad"
figure = "esd.v_pad_pos_v"
max = 6
stretch = true

[[spec]]
name = "leak"
figure = "dc.i_leak_na"
max = 50
at = {temp = 85, vdd = 3.3}

[[spec]]
name = "inductance"
figure = "rf.l_pri_nh"
min = 2.5
