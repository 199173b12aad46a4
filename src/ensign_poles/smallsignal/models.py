"""The engine's amplifier models"""

from __future__ import annotations

from .network import Element, Model


def vccs(name, a, b, control, value):
    return Element(name, "vccs", a, b, value, control=control)


def two_stage(values: dict | None = None, name: str = "two_stage") -> Model:
    """Fig. 2 of the reference: two-stage amplifier with cascode compensation.

    The first stage drives gm1 vs out of V1, M6 buffers the current of Cc from Vx into V1 with
    1/gmB into its source, and the second stage drives gm2 v1 out of VOUT.
    """
    elements = [
        vccs("G1", "v1", "0", ("vs", "0"), "gm1"),
        Element("R1", "resistor", "v1", "0", "R1"),
        Element("C1", "capacitor", "v1", "0", "C1"),
        vccs("GB", "vx", "v1", ("vx", "0"), "gmB"),
        Element("CC", "series_rc", "vout", "vx", "Rc", capacitance="Cc"),
        vccs("G2", "vout", "0", ("v1", "0"), "gm2"),
        Element("ROUT", "resistor", "vout", "0", "ROUT"),
        Element("COUT", "capacitor", "vout", "0", "COUT"),
    ]
    return Model(name, elements, output="vout", values=dict(values or {}))


def folded_cascode(values: dict | None = None, name: str = "folded_cascode") -> Model:
    """The folded cascode as drawn, with the split injection of the input pair.

    M2's half of the signal current enters Vx, where Cc lands, and M6 carries it to V1. M1's half enters
    Vy, M5 carries it to the mirror node Vm, and the M3/M4 mirror returns it to V1. Each common-gate
    device is gm + gmb from its source to its drain with gds across it, so that gmB = gm6 + gmb6 + gds6
    is the conductance into Vx.
    """
    elements = [
        # input pair, half the signal into each folding node
        vccs("G1X", "vx", "0", ("vs", "0"), "gm1/2"),
        vccs("G1Y", "0", "vy", ("vs", "0"), "gm1/2"),

        # folding node Vx and M6
        Element("GX", "conductance", "vx", "0", "gx"),
        Element("CX", "capacitor", "vx", "0", "Cx"),
        vccs("G6", "vx", "v1", ("vx", "0"), "gm6 + gmb6"),
        Element("GDS6", "conductance", "v1", "vx", "gds6"),

        # folding node Vy and M5
        Element("GY", "conductance", "vy", "0", "gx"),
        Element("CY", "capacitor", "vy", "0", "Cx"),
        vccs("G5", "vy", "vm", ("vy", "0"), "gm6 + gmb6"),
        Element("GDS5", "conductance", "vm", "vy", "gds6"),

        # mirror M3 (diode) and M4
        Element("GM3", "conductance", "vm", "0", "gm3"),
        Element("CM", "capacitor", "vm", "0", "Cm"),
        vccs("G4", "v1", "0", ("vm", "0"), "gm3"),

        # first-stage output V1
        Element("G01", "conductance", "v1", "0", "g1"),
        Element("C1", "capacitor", "v1", "0", "C1"),

        # compensation and second stage
        Element("CC", "series_rc", "vout", "vx", "Rc", capacitance="Cc"),
        vccs("G2", "vout", "0", ("v1", "0"), "gm2"),
        Element("ROUT", "resistor", "vout", "0", "ROUT"),
        Element("COUT", "capacitor", "vout", "0", "COUT"),
    ]
    return Model(name, elements, output="vout", values=dict(values or {}))


def rnmc(values: dict | None = None, name: str = "rnmc") -> Model:
    """Fig. 6 of the reference: three-stage amplifier with reverse nested Miller compensation and nulling resistor.

    Rc joins V1 to Vx, where Cc1 from VOUT and Cc2 from V2 meet. The feed-forward stage gmF drives
    VOUT from V1 beside the third stage gm3.
    """
    elements = [
        vccs("G1", "v1", "0", ("vs", "0"), "gm1"),
        Element("R1", "resistor", "v1", "0", "R1"),
        Element("C1", "capacitor", "v1", "0", "C1"),
        Element("RC", "resistor", "v1", "vx", "Rc"),
        Element("CC1", "capacitor", "vout", "vx", "Cc1"),
        Element("CC2", "capacitor", "v2", "vx", "Cc2"),
        vccs("G2", "v2", "0", ("v1", "0"), "gm2"),
        Element("R2", "resistor", "v2", "0", "R2"),
        Element("C2", "capacitor", "v2", "0", "C2"),
        vccs("G3", "0", "vout", ("v2", "0"), "gm3"),
        vccs("GF", "vout", "0", ("v1", "0"), "gmF"),
        Element("ROUT", "resistor", "vout", "0", "ROUT"),
        Element("COUT", "capacitor", "vout", "0", "COUT"),
    ]
    return Model(name, elements, output="vout", values=dict(values or {}))


MODELS = {"two_stage": two_stage, "folded_cascode": folded_cascode, "rnmc": rnmc}


def pole_chain(real: list[float], pairs: list[tuple[float, float]] = (), name: str = "pole_chain") -> Model:
    """A chain of unit stages with the given real poles (rad/s) and complex pairs (w0, Q), for proof cases.

    A real pole p is a unit capacitor with conductance p, fed by a unit VCCS from the stage before. A pair
    is a gm-C biquad: two unit capacitors, cross-coupled by VCCS of w0 with the sign that closes a negative
    loop, and damped by w0/Q. Each stage has a DC gain of 1/p or 1/w0^2 times its input.
    """
    elements, values, previous = [], {}, "vs"
    for index, pole in enumerate(real, 1):
        node = f"p{index}"
        values[f"p{index}"] = float(pole)
        elements += [vccs(f"GIN{index}", "0", node, (previous, "0"), "1"),
                     Element(f"GP{index}", "conductance", node, "0", f"p{index}"),
                     Element(f"CP{index}", "capacitor", node, "0", "1")]
        previous = node
    for index, (w0, q) in enumerate(pairs, 1):
        first, second = f"a{index}", f"b{index}"
        values[f"w{index}"], values[f"d{index}"] = float(w0), float(w0 / q)
        elements += [vccs(f"GINQ{index}", "0", first, (previous, "0"), "1"),
                     Element(f"GQ{index}", "conductance", first, "0", f"d{index}"),
                     Element(f"CA{index}", "capacitor", first, "0", "1"),
                     vccs(f"GFB{index}", first, "0", (second, "0"), f"w{index}"),
                     vccs(f"GAB{index}", "0", second, (first, "0"), f"w{index}"),
                     Element(f"CB{index}", "capacitor", second, "0", "1")]
        previous = second
    return Model(name, elements, output=previous, values=values)
