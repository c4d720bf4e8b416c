# test cases, not product switches: shapes removed from the flattened GDS of a block as drawn from
# designs/, in the edit kind of tests/draw_edits.py. A window is [x0, y0, x1, y1] in um in the top
# cell, every shape of the layer wholly inside it is removed, and count is how many that must be.

# the east column's lowest rail-clamp unit (clamp_east at 182.06, 2.1 um). Its fingers run from
# y = 2.1 to 12.1 um and its three easternmost strips are centred at x = 213.75 (source), 214.58
# (drain) and 215.41 um (source), each with 29 contacts at a 0.345 um pitch. The topmost 7 of each
# go. Only the drain strip carries Via1 over the finger, in a column at a 0.41 um pitch that does
# not sit exactly above the contacts. The 7 Via1 nearest the removed contacts go instead, which are
# the column's topmost 7 (9.26 to 11.91 um, where the removed contacts run from 9.79 to 12.03 um).
[[case]]
name = "contact_drop"
block = "esd_pad"
change = "21 contacts and 7 Via1 removed from the three easternmost strips of one rail-clamp unit, 7 of the 29 contacts of each strip"
removed = { Cont = 21, Via1 = 7 }
edits = [{ kind = "remove_shapes", layer = "Cont", window = [213.55, 9.7, 213.95, 12.1], count = 7 },
         { kind = "remove_shapes", layer = "Cont", window = [214.38, 9.7, 214.78, 12.1], count = 7 },
         { kind = "remove_shapes", layer = "Cont", window = [215.21, 9.7, 215.61, 12.1], count = 7 },
         { kind = "remove_shapes", layer = "Via1", window = [214.38, 9.2, 214.78, 11.95], count = 7 }]

# gate A's nmos gate reaches the SELB line (Metal4, y = 17.1 to 18.1 um) through a Metal2 to
# Metal4 stack at the east end of its landing. The 1 um Metal3 square of that stack goes and its
# Via2 and Via3 stay, so the path from the gate to SELB is broken at Metal3.
[[case]]
name = "gate_via_cut"
block = "cal_mux"
change = "the Metal3 landing of the via stack from gate A's nmos gate to the SELB line deleted"
removed = { Metal3 = 1 }
edits = [{ kind = "remove_shapes", layer = "Metal3", window = [-0.6, 17.0, 0.6, 18.2], count = 1 }]
