# test cases, not product switches: edits of the transformer drawn from designs/fst.toml, in the
# edit kinds of tests/layout_edits.py, places in um. The east crossing of the second track holds
# coil P1-P3's stack at x = 51.995 um and coil P2-P4's at 47.995 um, each 6 TopVia1 and 3 TopVia2.
# hand: stacks whose vias are counted on the GDS for the hand sum of the added via resistance

# the survivor of the earlier draw: six vias (4 TopVia1, 2 TopVia2) dropped from the same crossing
# of each coil, coil P2-P4's being coil P1-P3's turned 180 degrees
[[case]]
name = "via_drop_both"
change = "6 of the 9 vias of the same crossing dropped in both coils, coil P2-P4's drop turned 180 degrees from coil P1-P3's"
edits = [{ kind = "remove_vias", layer = "any", at = [51.995, -2.5], count = 6 },
         { kind = "remove_vias", layer = "any", at = [-51.995, 2.5], count = 6 }]
hand = [[51.995, 0.0], [-51.995, 0.0]]

# the same drop in both stacks of one place, the east crossing of the second track
[[case]]
name = "via_drop_one_crossing"
change = "6 of the 9 vias dropped in both coils' stacks of the east crossing of the second track"
edits = [{ kind = "remove_vias", layer = "any", at = [51.995, -2.5], count = 6 },
         { kind = "remove_vias", layer = "any", at = [47.995, -2.5], count = 6 }]
hand = [[51.995, 0.0], [47.995, 0.0]]
