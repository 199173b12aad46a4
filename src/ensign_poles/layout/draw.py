"""Drawing helpers"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from ..kit import Kit


class LayoutError(ValueError):
    """A size that the generator cannot draw."""


def fit(start: float, stop: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts of one size as fit between start and stop, centred in the span."""
    span = stop - start
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    first = start + (span - used) / 2 + size / 2
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Port:
    name: str
    layer: str
    box: tuple[float, float, float, float]


@dataclass
class Drawing:
    """One gdstk cell drawn on a kit's layers, with its ports."""

    kit: Kit
    cell: gdstk.Cell
    ports: list[Port] = field(default_factory=list)
    record: dict = field(default_factory=dict)     # what a generator notes about its devices

    @classmethod
    def new(cls, kit: Kit, name: str) -> "Drawing":
        return cls(kit, gdstk.Cell(name))

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        snap = self.kit.snap
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = self.kit.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer: str, x: float, y: float, size: float) -> None:
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut_array(self, layer: str, x0: float, y0: float, x1: float, y1: float, size: float, space: float) -> list:
        """Cuts of one size over the box, centred; returns their centres."""
        centres = [(x, y) for x in fit(x0, x1, size, space) for y in fit(y0, y1, size, space)]
        for x, y in centres:
            self.square(layer, x, y, size)
        return centres

    def port(self, name: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A labelled port on a routing layer, with its pin shape."""
        snap = self.kit.snap
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        label_layer, label_type = self.kit.labels[layer]
        pin_layer, pin_type = self.kit.pins[layer]
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=pin_layer, datatype=pin_type))
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.cell.add(gdstk.Label(name, centre, layer=label_layer, texttype=label_type))
        self.ports.append(Port(name, layer, box))

    def add(self, other: "Drawing", dx: float = 0.0, dy: float = 0.0, rename: dict | None = None) -> None:
        """Copy another drawing's shapes, flat, moved by (dx, dy); its ports are not labelled again."""
        for polygon in other.cell.polygons:
            copy = polygon.copy()
            copy.translate(self.kit.snap(dx), self.kit.snap(dy))
            self.cell.add(copy)

    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1

    def write(self, path) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))
