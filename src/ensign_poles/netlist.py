"""Schematic netlists of drawn cells"""

from __future__ import annotations

from dataclasses import dataclass, field

import jinja2


@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    params: dict = field(default_factory=dict)


def number(value: float) -> str:
    """A size in um as SPICE writes it, without trailing zeros."""
    return f"{value:.6g}"


def render_cell(name: str, ports: list[str], devices: list[Device], source: str, empty: bool = False) -> str:
    """The subcircuit of one cell from the cell template; only a cell that holds no device by design is empty."""
    if not devices and not empty:
        raise ValueError(f"cell {name} has no devices")
    if devices and empty:
        raise ValueError(f"cell {name} should hold no device")
    nets = {net for device in devices for net in device.nets}
    unused = [port for port in ports if port not in nets and not empty]
    if unused:
        raise ValueError(f"cell {name}: ports {', '.join(unused)} reach no device")
    environment = jinja2.Environment(loader=jinja2.PackageLoader("ensign_poles", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("cell.spice.j2").render(name=name, ports=ports, devices=devices, source=source)
