import klayout.db as db

from novwind import kit


def wide_line_space(region, wide_nm, space_nm, run_nm):
    # lines wider than wide_nm need space_nm to any neighbour over a parallel run above run_nm
    half = wide_nm // 2
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    pairs = region.separation_check(wide, space_nm, False, db.Region.Projection, None, run_nm + 1, None)
    return pairs


def topmetal2_wide_space(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("TopMetal2"))))
    region.merge()
    return wide_line_space(region, kit.rule_nm("TM2.bR_w"), kit.rule_nm("TM2.bR"), kit.rule_nm("TM2.bR_cr"))
