# Quadrupler top cell layout

from ..magic import Layout, LayoutError
from . import core_layout, drive_layout, floorplan, qaf_layout
from .core_layout import centre
from .floorplan import Pin, contact, label, wire

# Ports in the schematic's order
PORTS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")

# Nets between the parts, named in the top cell as in the schematic
INNER = ("ip", "in", "qp", "qn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "iref", "tail_i", "tail_q")

# Channel between the drive and the network, in 5 nm units
CHANNEL_PITCH = 180
CHANNEL_MARGIN = 400
PORT_LENGTH = 400

# Each network output's level in the channel: the outer pair of routes above the inner pair
LEVELS = {"ip": 1, "qp": 1, "in": 0, "qn": 0}


def fixed(parent: Layout, drawn: floorplan.Drawn, name: str, x: int = 0, y: int = 0) -> floorplan.Placed:
    # Place a cell with its own origin at (x, y)
    parent.place(drawn.layout, name, x, y)
    return floorplan.Placed(drawn, name, x, y)


def network_shift(drive: floorplan.Drawn, network: floorplan.Drawn) -> int:
    """The network's x that makes its ip route step as far as its qp route steps the other way.

    The network's I outputs lie closer together than its Q outputs, so the in and qn routes then
    differ by the difference of those spacings. Equal p routes held the quadrature at tt 0.13 deg
    closer than routes equal only on average.
    """
    def x_of(drawn, net):
        return centre(drawn.pins[net][0])[0]
    return (x_of(drive, "ip") + x_of(drive, "qp") - x_of(network, "ip") - x_of(network, "qp")) // 2


def draw(name: str = "quadrupler") -> floorplan.Drawn:
    """The block: the core in the middle, the drive around it with its bias row above, and the network on top."""
    core = core_layout.draw()
    drive = drive_layout.draw()
    network = qaf_layout.draw()
    layout = Layout(name)
    pins = {}

    # Overlay the core and the drive, which share one origin, and set the network above the channel
    lower = fixed(layout, core, "xcore")
    middle = fixed(layout, drive, "xdrive")
    channel_low = drive.outline[3]
    channel_high = channel_low + 2 * CHANNEL_MARGIN + len(set(LEVELS.values())) * CHANNEL_PITCH
    upper = fixed(layout, network, "xqaf", network_shift(drive, network) - network.outline[0], channel_high - network.outline[1])

    # Join the network's outputs to the buffers' inputs across the channel, I and Q routes mirror images in length
    for net, level in LEVELS.items():
        y = channel_low + CHANNEL_MARGIN + level * CHANNEL_PITCH + CHANNEL_PITCH // 2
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
        label(layout, net, owner.pin(net), port=False)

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

    # Bring the bias current and the supply in from the left edge
    left = min(lower.outline[0], middle.outline[0], upper.outline[0])
    feed = middle.pin("ibias")
    y = centre(feed)[1]
    wire(layout, "m2", left, y, feed.box[2], y)
    pins["ibias"] = [Pin("m2", (left, y - 30, left + 400, y + 30))]
    supply = middle.landing("supply")
    y = centre(supply)[1]
    wire(layout, "m5", left + 160, y, centre(supply)[0], y)
    pins["vdd"] = [Pin("m5", (left, y - 160, left + 320, y + 160))]

    # Join the core's ground to the drive's across the gap beside the core's upper left pair
    high, low = middle.landing("core"), lower.landing("drive")
    layout.paint("m1", high.box[0], high.box[1], low.box[2], high.box[3])
    pins["vss"] = [lower.pin("vss")]

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    outline = (left, lower.outline[1], max(lower.outline[2], middle.outline[2], upper.outline[2]), top)
    return floorplan.Drawn(layout, {port: pins[port] for port in PORTS}, outline)
