# edits of the transformer built from designs/fst.toml, places in um
# check: the own check that must fail; says: words its failure lines must hold
# connected: whether novwind.checks.connectivity still passes on the edited copy

[[case]]
name = "crossing_via_removed_coil_1"
check = "symmetry"
edits = [{ kind = "remove_vias", layer = "TopVia2", at = [78.495, 0.0], count = 1 }]
says = ["TopVia2: via count differs (coil P1-P3 31, coil P2-P4 32)"]
connected = true

[[case]]
name = "crossing_via_removed_coil_2"
check = "symmetry"
edits = [{ kind = "remove_vias", layer = "TopVia2", at = [74.495, 0.0], count = 1 }]
says = ["TopVia2: via count differs (coil P1-P3 32, coil P2-P4 31)"]
connected = true

[[case]]
name = "lower_metal_bridge_coil_1"
check = "symmetry"
edits = [{ kind = "add_box", layer = "Metal5", box = [-1.0, -66.5, 1.0, -62.5] }]
says = ["Metal5: coil P2-P4 is not coil P1-P3 turned 180 degrees"]
connected = true

[[case]]
name = "lower_metal_bridge_coil_2"
check = "symmetry"
edits = [{ kind = "add_box", layer = "Metal5", box = [-1.0, 62.5, 1.0, 66.5] }]
says = ["Metal5: coil P2-P4 is not coil P1-P3 turned 180 degrees"]
connected = true

[[case]]
name = "lead_longer_coil_1"
check = "symmetry"
edits = [{ kind = "add_box", layer = "TopMetal2", box = [-46.725, 78.99, -41.735, 79.99] },
         { kind = "move_label", name = "P1", by = [0.0, 1.0] }]
says = ["TopMetal2: centreline length differs by -1.000 um", "TopMetal2: coil P2-P4 is not coil P1-P3 turned"]
connected = true

[[case]]
name = "lead_longer_coil_2"
check = "symmetry"
edits = [{ kind = "add_box", layer = "TopMetal2", box = [41.735, -79.99, 46.725, -78.99] },
         { kind = "move_label", name = "P2", by = [0.0, -1.0] }]
says = ["TopMetal2: centreline length differs by +1.000 um", "TopMetal2: coil P2-P4 is not coil P1-P3 turned"]
connected = true

[[case]]
name = "crossing_via_moved_to_another_layer"
check = "symmetry"
edits = [{ kind = "move_shape", layer = "TopVia2", at = [74.495, 0.0], to = "TopVia1" }]
says = ["TopVia1: coil P2-P4 is not coil P1-P3 turned 180 degrees", "TopVia2: via count differs (coil P1-P3 32, coil P2-P4 31)"]
connected = true

[[case]]
name = "lane_plate_moved_to_another_layer"
check = "symmetry"
edits = [{ kind = "move_shape", layer = "TopMetal1", at = [78.495, 0.0], to = "Metal4" }]
says = ["coil P1-P3 is open", "TopMetal1: coil P2-P4 is not coil P1-P3 turned 180 degrees"]
connected = false

# classes left by the random draw of geometry faults
[[case]]
name = "partial_via_drop_inner_lane"
check = "symmetry"
edits = [{ kind = "remove_vias", layer = "any", at = [50.5, -1.96], count = 6 }]
says = ["TopVia1: via count differs", "TopVia2: via count differs"]
connected = true

[[case]]
name = "partial_via_drop_outer_lane"
check = "symmetry"
edits = [{ kind = "remove_vias", layer = "any", at = [70.5, -1.96], count = 6 }]
says = ["TopVia1: via count differs", "TopVia2: via count differs"]
connected = true

[[case]]
name = "labels_swapped_coil_1_symmetry"
check = "symmetry"
edits = [{ kind = "swap_labels", names = ["P1", "P3"] }]
says = ["TopMetal2: port P2 at (44.23, -77.99) um is not port P1 turned 180 degrees"]
connected = true

[[case]]
name = "labels_swapped_coil_2_symmetry"
check = "symmetry"
edits = [{ kind = "swap_labels", names = ["P2", "P4"] }]
says = ["TopMetal2: port P2 at (52.23, -76.495) um is not port P1 turned 180 degrees"]
connected = true

[[case]]
name = "lower_metal_missing"
check = "symmetry"
edits = [{ kind = "delete_layer", layer = "Metal5" }]
says = ["coil P1-P3: its TopVia1 lands on no Metal5, so layer Metal5 is missing"]
connected = false

[[case]]
name = "one_coil_only"
check = "symmetry"
edits = [{ kind = "keep_net", name = "P1" }]
says = ["coil P2-P4: no label P2"]
connected = false

[[case]]
name = "labels_swapped_coil_1"
check = "direction"
edits = [{ kind = "swap_labels", names = ["P1", "P3"] }]
says = ["coil P1-P3 runs outward from its first port", "coils run in opposite senses: P1-P3 clockwise, P2-P4 counter-clockwise"]
connected = true

[[case]]
name = "labels_swapped_coil_2"
check = "direction"
edits = [{ kind = "swap_labels", names = ["P2", "P4"] }]
says = ["coil P2-P4 runs outward from its first port", "coils run in opposite senses: P1-P3 counter-clockwise, P2-P4 clockwise"]
connected = true

[[case]]
name = "labels_swapped_both_coils"
check = "direction"
edits = [{ kind = "swap_labels", names = ["P1", "P3"] }, { kind = "swap_labels", names = ["P2", "P4"] }]
says = ["coil P1-P3 runs outward from its first port", "coil P2-P4 runs outward from its first port"]
connected = true

[[case]]
name = "coil_cut_open"
check = "direction"
edits = [{ kind = "cut", layer = "TopMetal2", box = [24.5, 72.5, 25.5, 80.0] }]
says = ["coil P1-P3 is open: P3 does not lie on the net of P1"]
connected = false
