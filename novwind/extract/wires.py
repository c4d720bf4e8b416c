"""Resistance of drawn wires and via stacks at a stack corner and temperature."""

import re

from novwind import kit, process_spec
from novwind.geometry.via_stack import via_array
from novwind.model import stack

ROOM_C = 25.0
TC_ROWS = {"Metal1": "TC1RSMET1", "Metal2": "TC1RSMET2", "Metal3": "TC1RSMET3", "Metal4": "TC1RSMET4",
           "Metal5": "TC1RSMET5", "TopMetal1": "TC1RSTM1", "TopMetal2": "TC1RSTM2"}


class WireError(ValueError):
    pass


def temperature_coefficients():
    """First-order temperature coefficient (1/K) of each metal's sheet resistance, from the process
    specification's rows."""
    text = process_spec.spec_text()
    found = {}
    for metal, row in TC_ROWS.items():
        match = re.search(rf"{row}\s+ppm/K\s+([0-9.]+)", text)
        if not match:
            raise WireError(f"no {row} in the process specification")
        found[metal] = float(match.group(1)) * 1e-6
    return found


class Sheet:
    """Sheet and via resistance at one stack corner and temperature; lengths in nm."""

    def __init__(self, corner, temperature, inset_nm=300):
        metals = stack.metal_stack(corner)
        coefficients = temperature_coefficients()
        scale = {metal: 1 + coefficients[metal] * (temperature - ROOM_C) for metal in kit.METALS}
        self.sheet = {metal: metals[metal].sheet_resistance.value * scale[metal] for metal in kit.METALS}
        self.via = {via: value.value for via, value in stack.via_resistance(corner).items()}
        self.inset_nm = inset_nm

    def parallel(self, metals):
        return 1 / sum(1 / self.sheet[metal] for metal in metals)

    def run(self, metals, length_nm, width_nm):
        if width_nm <= 0:
            raise WireError(f"a wire of width {width_nm} nm")
        return self.parallel(metals) * max(length_nm, 0) / width_nm

    def stack(self, bottom, top, box):
        return self.stacks(bottom, top, [box])

    def stacks(self, bottom, top, boxes):
        """Via stacks side by side share the current; each via array sits inset_nm inside its box,
        as the pad's drawing places them."""
        inset = self.inset_nm
        total = 0.0
        for metal in kit.metals_between(bottom, top)[:-1]:
            via = kit.via_between(metal)
            count = sum(len(via_array(via, (box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)))
                        for box in boxes)
            if count == 0:
                raise WireError(f"no {via} in {boxes}")
            total += self.via[via] / count
        return total


def ladder(taps, feed, metals, width, sheet, along):
    """Voltage drop per ampere from the feed to each tap along a straight rail, the current shared
    equally among the taps."""
    share = 1 / len(taps)
    drops = []
    for tap in taps:
        drop = 0.0
        for other in taps:
            # the current of each tap flows over the stretch shared with the path to this tap
            if along == "down":
                shared = feed - max(tap, other)
            else:
                shared = min(tap, other) - feed
            drop += share * sheet.run(metals, shared, width)
        drops.append(drop)
    return drops
