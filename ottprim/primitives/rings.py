# Guard rings

from ..magic import Layout

# Ring cross-section in 5 nm units, measured from the ring's outer edge
TAP_WIDTH = 82
CONTACT_INSET = 24
CONTACT_WIDTH = 34
LI_INSET = 8
LI_WIDTH = 66
M1_INSET = 12
M1_WIDTH = 58
WELL_MARGIN = 44              # n-well beyond the n-tap, for a well wider than its 0.84 um minimum


def frame(layout: Layout, layer: str, x0: int, y0: int, x1: int, y1: int, width: int):
    # Paint four sides of a closed frame
    layout.paint(layer, x0, y0, x1, y0 + width)
    layout.paint(layer, x0, y1 - width, x1, y1)
    layout.paint(layer, x0, y0, x0 + width, y1)
    layout.paint(layer, x1 - width, y0, x1, y1)


def tap_ring(layout: Layout, x0: int, y0: int, x1: int, y1: int, tap: str = "psd", contact: str = "psc"):
    """Draw a closed tap ring with its outer edge on the given box, strapped in metal 1."""
    if x1 - x0 < 4 * TAP_WIDTH or y1 - y0 < 4 * TAP_WIDTH:
        raise ValueError(f"ring box {x0} {y0} {x1} {y1} is too small to enclose anything")
    frame(layout, tap, x0, y0, x1, y1, TAP_WIDTH)
    frame(layout, contact, x0 + CONTACT_INSET, y0 + CONTACT_INSET, x1 - CONTACT_INSET, y1 - CONTACT_INSET, CONTACT_WIDTH)
    frame(layout, "li", x0 + LI_INSET, y0 + LI_INSET, x1 - LI_INSET, y1 - LI_INSET, LI_WIDTH)
    frame(layout, "mcon", x0 + CONTACT_INSET, y0 + CONTACT_INSET, x1 - CONTACT_INSET, y1 - CONTACT_INSET, CONTACT_WIDTH)
    frame(layout, "m1", x0 + M1_INSET, y0 + M1_INSET, x1 - M1_INSET, y1 - M1_INSET, M1_WIDTH)


def nwell_tap_ring(layout: Layout, x0: int, y0: int, x1: int, y1: int):
    """Draw a closed n-tap ring on an n-well frame, with the well's outer edge on the given box."""
    frame(layout, "nwell", x0, y0, x1, y1, TAP_WIDTH + 2 * WELL_MARGIN)
    tap_ring(layout, x0 + WELL_MARGIN, y0 + WELL_MARGIN, x1 - WELL_MARGIN, y1 - WELL_MARGIN, tap="nsd", contact="nsc")


def nwell_ring_cell(width_um: float = 6.0, height_um: float = 4.0, kit: str = "sky130") -> Layout:
    """The nwell_ring library cell: a lone n-well ring, labelled vdd."""
    from ..kit import units
    width, height = units(width_um), units(height_um)
    layout = Layout("nwell_ring", kit)
    nwell_tap_ring(layout, 0, 0, width, height)
    inset = WELL_MARGIN + M1_INSET
    layout.label("vdd", "m1", inset, inset, inset + M1_WIDTH, height // 2)
    return layout


def ptap_ring_cell(width_um: float = 6.0, height_um: float = 4.0, kit: str = "sky130") -> Layout:
    """The ptap_ring library cell: a lone p-tap ring, labelled vss."""
    from ..kit import units
    width, height = units(width_um), units(height_um)
    layout = Layout("ptap_ring", kit)
    tap_ring(layout, 0, 0, width, height)
    layout.label("vss", "m1", M1_INSET, M1_INSET, M1_INSET + M1_WIDTH, height // 2)
    return layout
