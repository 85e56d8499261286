"""Width and centreline length of each labelled line in a GDS, measured from its drawn polygon.

A line is one TopMetal2 polygon with flat ends whose name stands in the top cell at the middle of its start
edge. Its width is that edge's length. A mitred bend cuts a right triangle off the square bend, whose area is a
quarter of the square of its diagonal edge, so the centreline length is (area + cut area) / width.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import ErinfError
from .primitives import LAYERS, LINE_LABEL


@dataclass
class Line:
    name: str
    width: float
    length: float
    polygon: db.DPolygon = field(default=None, compare=False, repr=False)


def read(gds, names=None) -> list:
    """Every labelled line of gds's top cell, or those of names in that order."""
    found = _line_polygons(gds, names)
    return [_measure(gds, name, polygon, start, dbu) for name, (polygon, start, dbu) in found.items()]


def _line_polygons(gds, names):
    gds = Path(gds)
    if not gds.is_file():
        raise ErinfError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ErinfError(f"{gds} is not a readable GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ErinfError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]

    labels = {}
    index = layout.find_layer(*LINE_LABEL)
    if index is not None:
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if text.string in labels:
                raise ErinfError(f"{gds}: line {text.string} is labelled twice")
            labels[text.string] = db.Point(text.x, text.y)

    wanted = list(labels) if names is None else list(names)
    missing = [name for name in wanted if name not in labels]
    if missing:
        raise ErinfError(f"{gds}: no label for line(s) {', '.join(missing)}")

    shapes_found = []
    metal = layout.find_layer(*LAYERS["TopMetal2"])
    if metal is not None:
        shapes = top.begin_shapes_rec(metal)
        while not shapes.at_end():
            if shapes.shape().is_polygon() or shapes.shape().is_box() or shapes.shape().is_path():
                shapes_found.append(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
    return {name: (*_find(gds, name, labels[name], shapes_found), layout.dbu) for name in wanted}


def _find(gds, name, point, polygons):
    found = [(polygon, edge) for polygon in polygons for edge in polygon.each_edge() if _on(edge, point)]
    if not found:
        raise ErinfError(f"{gds}: the label of line {name} lies on no edge of a TopMetal2 shape")
    if len(found) > 1:
        raise ErinfError(f"{gds}: the label of line {name} lies on {len(found)} TopMetal2 edges, not one")
    return found[0]


def _measure(gds, name, polygon, start, dbu):
    if polygon.holes():
        raise ErinfError(f"{gds}: line {name} has holes")
    width = start.length() * dbu
    cuts = sum(edge.sq_length() for edge in polygon.each_edge() if edge.dx() and edge.dy()) / 4
    length = (polygon.area() + cuts) * dbu * dbu / width
    return Line(name, round(width, 4), round(length, 4), polygon.to_dtype(dbu))


def _on(edge, point):
    if not edge.contains(point):
        return False
    return point != edge.p1 and point != edge.p2
