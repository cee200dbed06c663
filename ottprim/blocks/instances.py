# Primitive instances of a block

from dataclasses import dataclass

from .. import spice
from ..primitives import cap_array, junctions, mirror, nfet_pair, res_array


@dataclass(frozen=True)
class Instance:
    """One primitive drawn at one size under its own subcircuit name."""

    name: str
    size: object

    @property
    def kind(self) -> str:
        return KINDS[type(self.size)]

    @property
    def ports(self) -> list[str]:
        return ports(self.size)


KINDS = {nfet_pair.PairSize: "nfet_pair", nfet_pair.PfetPairSize: "pfet_pair", mirror.MirrorSize: "mirror",
         res_array.ResArraySize: "res_array", cap_array.CapArraySize: "cap_array"}


def ports(size) -> list[str]:
    """Port order of a primitive's subcircuit."""
    if isinstance(size, nfet_pair.PfetPairSize):
        return ["ga", "gb", "da", "db", "s", "vdd"]
    if isinstance(size, nfet_pair.PairSize):
        return ["ga", "gb", "da", "db", "s", "vss"]
    if isinstance(size, mirror.MirrorSize):
        legs = getattr(size, "outputs", ())
        outputs = [f"out{index}" for index in range(1, len(legs) + 1)] if legs else ["out"]
        return ["iref", *outputs, "vss"]
    if isinstance(size, res_array.ResArraySize):
        return ["a", "b", "vss"]
    if isinstance(size, cap_array.CapArraySize):
        return [*cap_array.top_nets(size), "b", "vss"]
    raise TypeError(f"no primitive has a size of type {type(size).__name__}")


def render(instance: Instance) -> str:
    """The subcircuit of one instance, from its primitive's template."""
    size, name = instance.size, instance.name
    if isinstance(size, nfet_pair.PfetPairSize):
        return spice.render("pfet_pair.spice.j2", name=name, w=size.w, l=size.l, units=size.units,
                            junctions=junctions.unit(size.w, size.l, 2))
    if isinstance(size, nfet_pair.PairSize):
        return spice.render("nfet_pair.spice.j2", name=name, w=size.w, l=size.l, units=size.units,
                            junctions=junctions.unit(size.w, size.l, 2))
    if isinstance(size, mirror.MirrorSize):
        return spice.render("mirror.spice.j2", name=name, w=size.w, l=size.l, ratio=size.ratio, iref_ua=size.iref_ua,
                            shift_v=mirror.BIAS_SHIFT_V, resistor_l=size.resistor_l,
                            outputs=list(getattr(size, "outputs", ())), fingers=size.fingers,
                            junctions=junctions.unit(size.w, size.l, size.fingers))
    if isinstance(size, res_array.ResArraySize):
        return spice.render("res_array.spice.j2", name=name, w=size.w, l=size.l, units=size.units,
                            connection=size.connection)
    if isinstance(size, cap_array.CapArraySize):
        return spice.render("cap_array.spice.j2", name=name, w=size.w, l=size.l, units=size.units, rows=size.rows,
                            dummies=size.dummies)
    raise TypeError(f"no primitive has a size of type {type(size).__name__}")

