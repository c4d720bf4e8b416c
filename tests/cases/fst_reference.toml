# the transformer that the tests draw: the first signed-off point, four turns on Metal5,
# kept fixed so that the places and figures in the tests do not follow designs/fst.toml
[fst]
turns = 4
width_um = 4.99
space_um = 3.01
inner_diameter_um = 100.0
lower_metal = "Metal5"
underpass_metal = "TopMetal1"
crossing_vias = 3
