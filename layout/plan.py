# FINE BANK ROWS
# Rows from the bottom up, named by gate. Every binary group is symmetric about F0, the middle
# unit row. Two tie rows keep every switch within the latch-up rule's 20 um of a tie, and the
# fixed capacitor closes the column above the top dummy.
FINE_ROWS = ["dummy", "F3", "F2", "F3", "F1", "tap", "F3", "F2", "F3", "F0",
             "F3", "F2", "F3", "tap", "F1", "F3", "F2", "F3", "dummy", "CF2"]
GROUPS = ("F0", "F1", "F2", "F3")
UNITS = GROUPS + ("dummy",)


# SHEET AND CUT RESISTANCE
# From the kit's technology LEF (sg13g2_tech.lef)
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
CUT = 20.0      # Via1 to Via4, each cut
CUT_LIMIT = 0.4e-3
WIRE_LIMIT = {"Metal1": 1e-3, "Metal2": 2e-3, "Metal3": 2e-3, "Metal4": 2e-3, "Metal5": 2e-3}


class PlanError(ValueError):
    pass


def places(rows, unit, tap):
    """Centre of each unit row (dummies too) with rows of height unit and tie rows of height
    tap stacked from zero, and the middle of the span they fill."""
    y, centres = 0.0, []
    for row in rows:
        if row == "tap":
            y += tap
        elif row in UNITS:
            centres.append((row, y + unit / 2))
            y += unit
        elif row != "CF2":
            raise PlanError(f"unknown row {row!r}")
    last = max(index for index, row in enumerate(rows) if row in UNITS)
    if "CF2" in rows[:last]:
        raise PlanError("the fixed capacitor sits among the unit rows")
    return centres, (centres[0][1] + centres[-1][1]) / 2


def mirrored(rows):
    """Left-right orientation of each unit row, dummies too. Rows alternate within each half and
    the upper half is the image of the lower one, so each group holds as many rows of each hand
    as its count allows."""
    count = sum(row in UNITS for row in rows)
    centre = (count - 1) / 2
    return [(index % 2 == 1) != (index > centre) for index in range(count)]


def check(rows, unit=1.0, tap=0.5):
    """Raise unless every group's centroid lies at the bank's centre and every group is
    balanced between the two hands. Returns the centre."""
    centres, middle = places(rows, unit, tap)
    hands = mirrored(rows)
    for group in GROUPS:
        found = [(y, hands[index]) for index, (row, y) in enumerate(centres) if row == group]
        if not found:
            raise PlanError(f"no row for {group}")
        centroid = sum(y for y, _ in found) / len(found)
        if abs(centroid - middle) > 1e-6 * unit:
            raise PlanError(f"{group} has its centroid {centroid - middle:+.3g} from the centre")
        left = sum(hand for _, hand in found)
        if abs(2 * left - len(found)) > len(found) % 2:
            raise PlanError(f"{group} has {left} mirrored rows of {len(found)}")
    return middle


# PATH RESISTANCE
def wire(layers, length, width):
    """Layers in parallel over one rectangle, the current running along length."""
    if length < 0 or width <= 0:
        raise PlanError(f"wire of {length:g} by {width:g} um")
    return 1 / sum(width / (SHEET[layer] * length) for layer in layers) if length > 0 else 0.0


def fed(layers, length, width):
    """A wire fed evenly along its length and drained at one end: a third of its resistance."""
    return wire(layers, length, width) / 3


def cuts(count):
    if count < 1:
        raise PlanError("a via level with no cut")
    return CUT / count


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def wire_current(layers, width):
    return width * sum(WIRE_LIMIT[layer] for layer in layers)
