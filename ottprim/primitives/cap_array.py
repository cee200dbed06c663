# Matched MIM capacitor array

from dataclasses import dataclass

from ..kit import units
from ..magic import Layout
from . import rings

# The generator clamps a plate below 2 um or above 30 um to those limits
# without an error, so the layout would no longer match its netlist
MIN_SIDE = 2.0
MAX_SIDE = 30.0
MAX_ROWS = 2

# Geometry of one unit from Magic's generator, in 5 nm units from the plate's edges
BOTTOM_SURROUND = 40          # metal 3 beyond the plate on every side
TOP_INSET = 39                # top plate metal 4 inside the plate
CONTACT_REACH = 332           # metal 3 beyond the plate's right edge, under the bottom contact
STRIP_LOW = 232               # bottom contact metal 4 starts this far right of the plate
DEVICE_SHIFT = 146            # device box centre right of the plate centre

# Own routing, in 5 nm units
COLUMN_GAP = 120              # metal 3 to metal 3 between columns, filled with metal 3
ROW_GAP = 220                 # metal 3 to metal 3 between rows, filled with metal 3
VIA = 236                     # drawn via4, metal 4 to metal 5
VIA_OFFSET = 20               # via4 beyond the plate's edge, clear of the plate
STRAP = 320                   # metal 5 strap, its minimum width
STRAP_REACH = 400             # strap beyond the metal 3 sheet, where its port sits
BARE_REACH = 480              # the same without dummies, where the strap must reach metal 5's least area alone
BRIDGE = 200                  # metal 4 from a dummy's top plate to its bottom contact
OVERLAP = 10                  # own metal 4 into the generator's metal 4 that it joins
RING_CLEARANCE = 120          # metal 3 or strap end to the ring's inner edge

# Magic's capm.11 keeps metal 3 that is not a plate's own bottom plate 1.34 um from the plate, so the
# dummies' sheet and the active sheet stand that far off each other's plates
CAPM_CLEARANCE = 268
FEED = 80                     # bottom plate feed through the left dummy column, one via2 pad high
TIE_INSET = 60                # via2 of a dummy tie inside the right edge of the dummies' sheet


@dataclass(frozen=True)
class CapArraySize:
    """Plate width and length of one unit in um, the number of active units and their rows, and
    whether a ring of dummy units surrounds them."""

    w: float
    l: float
    units: int
    rows: int = 2
    dummies: bool = True

    def __post_init__(self):
        for name, side in (("width", self.w), ("length", self.l)):
            if not MIN_SIDE <= side <= MAX_SIDE:
                raise ValueError(f"cap_array {name} {side} um is outside the cap_mim_m3_1 range of {MIN_SIDE} to {MAX_SIDE} um")
            if units(side) % 2:
                raise ValueError(f"cap_array {name} {side} um is not on the 10 nm grid that centres the unit")
        if not isinstance(self.units, int) or self.units < 2:
            raise ValueError(f"cap_array needs at least 2 active units, not {self.units}")
        if not isinstance(self.rows, int) or self.rows not in range(1, MAX_ROWS + 1):
            raise ValueError(f"cap_array takes 1 or 2 rows, so that every strap leaves on an outer side, not {self.rows}")
        if self.units % self.rows:
            raise ValueError(f"cap_array cannot split {self.units} active units into {self.rows} equal rows")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"cap_array dummies is True or False, not {self.dummies!r}")

    @property
    def columns(self) -> int:
        return self.units // self.rows


def top_nets(size: CapArraySize) -> list[str]:
    """Top plate ports t1 to tN, the lower row left to right, then the upper row."""
    return [f"t{index}" for index in range(1, size.units + 1)]


def geometry(size: CapArraySize) -> dict:
    # Derive pitches from the unit size
    width, length = units(size.w), units(size.l)
    column_space = BOTTOM_SURROUND + CONTACT_REACH + COLUMN_GAP
    row_space = 2 * BOTTOM_SURROUND + ROW_GAP

    # Widen the plate gaps between the dummies and the active block only as far as capm.11 asks
    return dict(half_w=width // 2, half_l=length // 2,
                pitch_x=width + column_space,
                pitch_y=length + row_space,
                side_extra=CONTACT_REACH + CAPM_CLEARANCE - column_space,
                low_extra=2 * CAPM_CLEARANCE + FEED - row_space,
                high_extra=BOTTOM_SURROUND + CAPM_CLEARANCE - row_space)


def column_box(x: int, width: int, y_a: int, y_b: int) -> tuple:
    # Centre a box on x between two heights in either order
    return (x - width // 2, min(y_a, y_b), x + width // 2, max(y_a, y_b))


def top_strap(layout: Layout, x: int, y: int, half_l: int, direction: int, strap_far: int) -> tuple:
    """Take one top plate out past its edge on metal 5, up or down by direction, to strap_far; return the port's box."""
    edge = y + direction * half_l
    via_near, via_far = edge + direction * VIA_OFFSET, edge + direction * (VIA_OFFSET + VIA)
    layout.paint("m4", *column_box(x, VIA, edge - direction * (TOP_INSET + OVERLAP), via_far))
    layout.paint("via4", *column_box(x, VIA, via_near, via_far))
    layout.paint("m5", *column_box(x, STRAP, via_near - direction * (STRAP - VIA) // 2, strap_far))
    return column_box(x, STRAP, strap_far - direction * STRAP, strap_far)


def draw(layout: Layout, size: CapArraySize, origin=(0, 0)) -> dict:
    """Draw the array into a layout; return each top port's box, a box on the bottom plates and the outline.

    An array without dummies is drawn by draw_bare.

    The active bottom plates share one metal 3 sheet, fed through the left dummy column. The dummies'
    plates share a separate sheet, tied to the ring's metal 1 along the right side.
    """
    if not size.dummies:
        return draw_bare(layout, size, origin)

    # Import the contact helpers here, since floorplan imports this module
    from ..blocks.floorplan import contact, wire

    g = geometry(size)
    half_w, half_l = g["half_w"], g["half_l"]
    columns, rows = size.columns + 2, size.rows + 2
    ox, oy = origin
    margin_x = rings.TAP_WIDTH + RING_CLEARANCE
    margin_y = margin_x + STRAP_REACH

    # Lay out the plate centres inside the ring
    sheet_x0, sheet_y0 = ox + margin_x, oy + margin_y
    centres_x = [sheet_x0 + BOTTOM_SURROUND + half_w + column * g["pitch_x"]
                 + g["side_extra"] * ((column > 0) + (column == columns - 1)) for column in range(columns)]
    centres_y = [sheet_y0 + BOTTOM_SURROUND + half_l + row * g["pitch_y"]
                 + g["low_extra"] * (row > 0) + g["high_extra"] * (row == rows - 1) for row in range(rows)]
    sheet_x1 = centres_x[-1] + half_w + CONTACT_REACH
    sheet_y1 = centres_y[-1] + half_l + BOTTOM_SURROUND
    x_ring, y_ring = sheet_x1 + margin_x, sheet_y1 + margin_y

    # Place the units and the dummy ring
    tops = []
    for row in range(rows):
        for column in range(columns):
            x, y = centres_x[column], centres_y[row]
            dummy = row in (0, rows - 1) or column in (0, columns - 1)
            instance = f"d{row}_{column}" if dummy else f"c{row}_{column}"
            layout.device(instance, "cap_mim_m3_1", x + DEVICE_SHIFT, y, w=size.w, l=size.l, nx=1, ny=1)

            # Short a dummy's top plate to its bottom contact
            if dummy:
                layout.paint("m4", x + half_w - TOP_INSET - BRIDGE, y - BRIDGE // 2, x + half_w + STRIP_LOW + OVERLAP, y + BRIDGE // 2)
                continue

            # Run the top plate out over the dummy row on metal 5
            upward = row == rows - 2
            strap_far = sheet_y1 + STRAP_REACH if upward else sheet_y0 - STRAP_REACH
            tops.append((row, column, top_strap(layout, x, y, half_l, 1 if upward else -1, strap_far)))

    # Edges of each row's and each column's metal 3
    lows = [y - half_l - BOTTOM_SURROUND for y in centres_y]
    highs = [y + half_l + BOTTOM_SURROUND for y in centres_y]
    lefts = [x - half_w - BOTTOM_SURROUND for x in centres_x]
    rights = [x + half_w + CONTACT_REACH for x in centres_x]

    # Join the active bottom plates into one sheet, with a strip down its left side to the feed.
    # The strip is as wide as a column gap, so the left column sees the metal 3 that an inner column
    # sees, and it spans both rows, which keeps the rows' surroundings alike for the ratio row.
    feed_high = centres_y[1] - half_l - CAPM_CLEARANCE
    feed_low = feed_high - FEED
    for column in range(1, columns - 2):
        layout.paint("m3", rights[column], lows[1], lefts[column + 1], highs[rows - 2])
    for row in range(1, rows - 2):
        layout.paint("m3", lefts[1], highs[row], rights[columns - 2], lows[row + 1])
    layout.paint("m3", lefts[1] - COLUMN_GAP, feed_low, lefts[1], highs[rows - 2])
    layout.paint("m3", sheet_x0, feed_low, lefts[1] - COLUMN_GAP, feed_high)
    bottom = (sheet_x0, feed_low, sheet_x0 + STRAP, feed_high)

    # Join the dummies into their own sheet, open where the feed passes
    for row in (0, rows - 1):
        for column in range(columns - 1):
            layout.paint("m3", rights[column], lows[row], lefts[column + 1], highs[row])
    for column in (0, columns - 1):
        for row in range(rows - 1):
            if (row, column) != (0, 0):
                layout.paint("m3", lefts[column], highs[row], rights[column], lows[row + 1])

    # Tie the dummies' sheet to the ring in every gap of the right column.
    # The contact sits 5 nm left of the ring's centre line, which keeps its metal 2 pad inside the outline.
    x_tie = x_ring - rings.M1_INSET - rings.M1_WIDTH // 2 - 1
    x_drop = sheet_x1 - TIE_INSET
    for row in range(rows - 1):
        y = (highs[row] + lows[row + 1]) // 2
        contact(layout, x_tie, y, "m1", "m2")
        wire(layout, "m2", x_tie, y, x_drop, y)
        contact(layout, x_drop, y, "m2", "m3")

    # Close the guard ring around everything
    rings.tap_ring(layout, ox, oy, x_ring, y_ring)
    ordered = [box for _, _, box in sorted(tops)]
    return dict(tops=ordered, bottom=bottom, outline=(ox, oy, x_ring, y_ring),
                plates=[(x, y) for y in centres_y for x in centres_x])


def draw_bare(layout: Layout, size: CapArraySize, origin=(0, 0)) -> dict:
    """Draw an array without dummy units, for capacitors whose ratio nothing rests on.

    The bottom plates share one metal 3 sheet with its port on the left; each top plate leaves on
    metal 5 over the sheet's lower or upper edge, by its row; a p-tap ring surrounds it all.
    """
    g = geometry(size)
    half_w, half_l = g["half_w"], g["half_l"]
    ox, oy = origin
    margin_x = rings.TAP_WIDTH + RING_CLEARANCE
    margin_y = margin_x + BARE_REACH

    # Lay out the plate centres inside the ring
    sheet_x0, sheet_y0 = ox + margin_x + STRAP, oy + margin_y
    centres_x = [sheet_x0 + BOTTOM_SURROUND + half_w + column * g["pitch_x"] for column in range(size.columns)]
    centres_y = [sheet_y0 + BOTTOM_SURROUND + half_l + row * g["pitch_y"] for row in range(size.rows)]
    sheet_x1 = centres_x[-1] + half_w + CONTACT_REACH
    sheet_y1 = centres_y[-1] + half_l + BOTTOM_SURROUND
    x_ring, y_ring = sheet_x1 + margin_x, sheet_y1 + margin_y

    # Place the units and run each top plate out on metal 5
    tops = []
    for row, y in enumerate(centres_y):
        for column, x in enumerate(centres_x):
            layout.device(f"c{row}_{column}", "cap_mim_m3_1", x + DEVICE_SHIFT, y, w=size.w, l=size.l, nx=1, ny=1)
            upward = row == size.rows - 1 and size.rows > 1
            strap_far = sheet_y1 + BARE_REACH if upward else sheet_y0 - BARE_REACH
            tops.append((row, column, top_strap(layout, x, y, half_l, 1 if upward else -1, strap_far)))

    # Join the bottom plates into one sheet with a tab on the left for the port
    lows = [y - half_l - BOTTOM_SURROUND for y in centres_y]
    highs = [y + half_l + BOTTOM_SURROUND for y in centres_y]
    lefts = [x - half_w - BOTTOM_SURROUND for x in centres_x]
    rights = [x + half_w + CONTACT_REACH for x in centres_x]
    for column in range(size.columns - 1):
        layout.paint("m3", rights[column], lows[0], lefts[column + 1], highs[-1])
    for row in range(size.rows - 1):
        layout.paint("m3", lefts[0], highs[row], rights[-1], lows[row + 1])
    layout.paint("m3", ox + margin_x, lows[0], lefts[0], highs[-1])
    bottom = (ox + margin_x, lows[0], ox + margin_x + STRAP, highs[-1])

    # Close the guard ring around everything
    rings.tap_ring(layout, ox, oy, x_ring, y_ring)
    ordered = [box for _, _, box in sorted(tops)]
    return dict(tops=ordered, bottom=bottom, outline=(ox, oy, x_ring, y_ring),
                plates=[(x, y) for y in centres_y for x in centres_x])


def cap_array_cell(size: CapArraySize, name: str = "cap_array", kit: str = "sky130") -> Layout:
    """The cap_array cell with t1 to tN on metal 5, b on metal 3 and vss on metal 1."""
    layout = Layout(name, kit)
    placed = draw(layout, size)
    for net, box in zip(top_nets(size), placed["tops"]):
        layout.label(net, "m5", *box)
    layout.label("b", "m3", *placed["bottom"])
    layout.label("vss", "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, placed["outline"][3] // 2)
    return layout
