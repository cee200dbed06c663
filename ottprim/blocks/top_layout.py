# Quadrupler top cell layout

from ..magic import Layout, LayoutError
from . import core_layout, drive_layout, floorplan, qaf_layout
from .core_layout import centre
from .floorplan import Pin, contact, label, place, wire

# Ports in the schematic's order
PORTS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")

# Nets between the parts, named in the top cell as in the schematic
INNER = ("ip", "in", "qp", "qn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "iref", "tail_i", "tail_q")

# Channel between the drive and the network, in 5 nm units
CHANNEL_PITCH = 180
CHANNEL_MARGIN = 400
SUPPLY_OFFSET = 800           # supply riser left of the drive
BIAS_OFFSET = 2000            # ibias riser left of the drive
PORT_LENGTH = 400


def draw(name: str = "quadrupler") -> floorplan.Drawn:
    """The block: the core at the bottom, the drive on it and the network above, all about x = 0."""
    core = core_layout.draw()
    drive = drive_layout.draw()
    network = qaf_layout.draw()
    layout = Layout(name)
    pins = {}

    # Stack the parts, the drive's bottom edge on the core's top edge
    lower = place(layout, core, "xcore", core.outline[0], 0)
    middle = place(layout, drive, "xdrive", drive.outline[0], lower.outline[3])
    channel_low = middle.outline[3]
    outputs = ("ip", "in", "qp", "qn")
    channel_high = channel_low + 2 * CHANNEL_MARGIN + len(outputs) * CHANNEL_PITCH
    # Place the network so that its I outputs step left as far as its Q outputs step right
    def mean_x(drawn, nets, shift=0):
        return sum(centre(drawn.pins[net][0])[0] for net in nets) // len(nets) + shift
    drive_shift = middle.x
    left = (mean_x(drive, ("ip", "in"), drive_shift) + mean_x(drive, ("qp", "qn"), drive_shift)
            - mean_x(network, ("ip", "in")) - mean_x(network, ("qp", "qn"))) // 2
    upper = place(layout, network, "xqaf", left + network.outline[0], channel_high)

    # Join the network's outputs to the buffers' inputs across the channel
    for index, net in enumerate(outputs):
        y = channel_low + CHANNEL_MARGIN + index * CHANNEL_PITCH + CHANNEL_PITCH // 2
        low, high = middle.pin(net), upper.pin(net)
        x_low, x_high = centre(low)[0], centre(high)[0]
        wire(layout, "m3", x_low, low.box[1], x_low, y)
        wire(layout, "m3", x_high, y, x_high, high.box[3])
        contact(layout, x_low, y, "m3", "m4", pad=80)
        contact(layout, x_high, y, "m3", "m4", pad=80)
        wire(layout, "m4", x_low, y, x_high, y)

    # Name the nets between the parts on their pins
    for net in INNER:
        owner = middle if net in drive.pins else upper
        pin = owner.pin(net)
        label(layout, net, pin, port=False)

    # Take the inputs to the top edge
    top = upper.outline[3] + PORT_LENGTH
    for net in ("inp", "inn"):
        pin = upper.pin(net)
        x = centre(pin)[0]
        wire(layout, "m3", x, pin.box[1], x, top)
        pins[net] = [Pin("m3", (x - 40, top - 200, x + 40, top))]

    # Take the outputs from the core's bottom edge
    for net in ("outp", "outn"):
        pins[net] = [lower.pin(net)]

    # Bring the bias current down the left side
    left = middle.outline[0]
    feed = middle.pin("ibias")
    x_bias, y_feed = left - BIAS_OFFSET, centre(feed)[1]
    wire(layout, "m2", x_bias, y_feed, feed.box[2], y_feed)
    contact(layout, x_bias, y_feed, "m2", "m3")
    bottom = lower.outline[1]
    wire(layout, "m3", x_bias, bottom, x_bias, y_feed)
    pins["ibias"] = [Pin("m3", (x_bias - 40, bottom, x_bias + 40, bottom + 200))]

    # Feed the drive's and the core's supply buses from a riser beside the drive
    x_supply = left - SUPPLY_OFFSET
    drive_supply, core_supply = middle.pin("vdd"), lower.pin("vdd")
    for pin in (drive_supply, core_supply):
        y = centre(pin)[1]
        wire(layout, "m4", x_supply, y, pin.box[2], y, 200)
        contact(layout, x_supply, y, "m4", "m5")
    wire(layout, "m5", x_supply, bottom + 160, x_supply, centre(drive_supply)[1])
    pins["vdd"] = [Pin("m5", (x_supply - 160, bottom, x_supply + 160, bottom + 320))]

    # Join the grounds of the three parts
    pins["vss"] = [lower.pin("vss")]
    for first, second in ((middle, lower), (upper, middle)):
        join_rings(layout, first, second)

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    outline = (x_bias - 200, bottom, middle.outline[2], top)
    return floorplan.Drawn(layout, {port: pins[port] for port in PORTS}, outline)


def join_rings(layout: Layout, upper: floorplan.Placed, lower: floorplan.Placed):
    """Run metal 1 from a ring on the upper part's bottom side straight down to a ring on the lower part's top side."""
    high, low = upper.landing("bottom"), lower.landing("top")
    x0, x1 = max(high.box[0], low.box[0]), min(high.box[2], low.box[2])
    if x1 - x0 >= 400:
        x = (x0 + x1) // 2
        layout.paint("m1", x - 200, low.box[1], x + 200, high.box[3])
        return

    # Step across in the channel between the parts, never inside either, where the rings do not face
    if lower.outline[3] + 400 > upper.outline[1]:
        raise LayoutError(f"the rings of {upper.name} and {lower.name} neither face each other nor leave a channel")
    x_high, x_low = centre(high)[0], centre(low)[0]
    y = (lower.outline[3] + upper.outline[1]) // 2
    layout.paint("m1", x_high - 200, y - 200, x_high + 200, high.box[3])
    layout.paint("m1", min(x_high, x_low) - 200, y - 200, max(x_high, x_low) + 200, y + 200)
    layout.paint("m1", x_low - 200, low.box[1], x_low + 200, y + 200)
