"""Poly resistors in a DC path of the amplifier's netlist (DR-18)"""

from __future__ import annotations

import re
from pathlib import Path

from .budget_spice import subcircuit_lines

# the kit's resistor whose value is an expression of its own voltage, and its MiM capacitor
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po", re.I)
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.I)


def instances(text: str, cell: str) -> tuple[list[str], list[tuple[str, list[str], str]]]:
    """The ports of one .subckt and its instances as (name, nets, model); parameters after the model are dropped."""
    lines = subcircuit_lines(text, cell, "the netlist")
    header = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    ports = [word for word in header.group(1).split() if "=" not in word]
    result = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] not in "Xx" or len(words) < 3:
            raise ValueError(f"cannot read the instance line '{line}'")
        result.append((words[0], words[1:-1], words[-1]))
    return ports, result


def dc_paths(text: str, cell: str = "holdamp") -> list[str]:
    """Every chain of res_xhigh_po bodies through which DC can flow, as 'NAME, NAME: net to net'.

    A chain is the bodies joined through nets that touch nothing but bodies. Its two end nets carry DC through it
    unless one of them touches nothing but MiM capacitors besides the chain. A port of the subcircuit and every
    terminal of any other device count as carrying DC, a MOS gate too, so the check errs toward finding a path. The
    third terminal of a body is its substrate, which carries no current of the body.
    """
    ports, parts = instances(text, cell)
    bodies = [(name, nets) for name, nets, model in parts if RESISTOR.match(model)]
    for name, nets in bodies:
        if len(nets) != 3:
            raise ValueError(f"{name} has {len(nets)} nets; a res_xhigh_po body has two ends and a substrate")
    touches: dict[str, list[tuple[str, str]]] = {port: [("port", "other")] for port in ports}
    for name, nets, model in parts:
        kind = "body" if RESISTOR.match(model) else "cap" if CAPACITOR.match(model) else "other"
        for net in nets[:2] if kind == "body" else nets:
            touches.setdefault(net, []).append((name, kind))
    only_bodies = {net for net, found in touches.items() if all(kind == "body" for _, kind in found)}
    ends = {name: nets[:2] for name, nets in bodies}
    seen, chains = set(), []
    for start, _ in bodies:
        if start in seen:
            continue
        chain, stack, outer = [], [start], set()
        while stack:
            name = stack.pop()
            if name in seen:
                continue
            seen.add(name)
            chain.append(name)
            for net in ends[name]:
                if net in only_bodies and len(touches[net]) > 1:
                    stack += [other for other, _ in touches[net] if other not in seen]
                else:
                    outer.add(net)
        floating = [net for net in outer
                    if all(kind == "cap" or other in chain for other, kind in touches[net])]
        if len(outer) >= 2 and not floating:
            chains.append(f"{', '.join(sorted(chain))}: {' to '.join(sorted(outer))}")
    return chains


def check_netlist(path: Path | str, cell: str = "holdamp") -> list[str]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"netlist {path} does not exist") from None
    return dc_paths(text, cell)
