#!/usr/bin/env python3
"""Write the LEF abstract of a drawn block from its GDS (run under KLayout's Python, $PYTHON_EXE)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# routing layers as the kit's technology LEF names them, with their GDS layer numbers
METALS = [
    ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
    ("TopMetal1", 126), ("TopMetal2", 134),
]
DRAWING, PIN, TEXT = 0, 2, 25

# the macro's port table: direction and use
PORTS = {
    "vcc": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "trig": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "blank1": ("INPUT", "SIGNAL"),
    "blank0": ("INPUT", "SIGNAL"),
    "data": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"),
    "outb": ("OUTPUT", "SIGNAL"),
    "lca": ("INOUT", "SIGNAL"),
    "lcb": ("INOUT", "SIGNAL"),
    "tap": ("INOUT", "SIGNAL"),
}


class LefError(Exception):
    pass


def port_table(items):
    """NAME:DIRECTION[:USE] items, as for a block that is not the macro."""
    table = {}
    for item in items:
        fields = item.split(":")
        if len(fields) not in (2, 3):
            raise LefError(f"port {item!r} is not NAME:DIRECTION[:USE]")
        direction = fields[1].upper()
        use = fields[2].upper() if len(fields) == 3 else "SIGNAL"
        if direction not in ("INPUT", "OUTPUT", "INOUT") or use not in ("SIGNAL", "ANALOG", "POWER", "GROUND"):
            raise LefError(f"port {item!r}: direction or use not known to LEF")
        table[fields[0]] = (direction, use)
    return table


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LefError(f"no cell {name} in the GDS")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}): name one with --cell")
    return tops[0]


def find_pins(layout, cell):
    """Pin shapes of every label in the top cell alone, as (layer name, region) lists by port."""
    pins = {}
    for name, number in METALS:
        pin_shapes = db.Region()
        drawn = db.Region()
        for datatype, region in ((PIN, pin_shapes), (DRAWING, drawn)):
            index = layout.find_layer(number, datatype)
            if index is not None:
                region.insert(cell.shapes(index))
        pin_shapes.merge()
        drawn.merge()
        metal = db.Region()
        index = layout.find_layer(number, DRAWING)
        if index is not None:
            metal.insert(cell.begin_shapes_rec(index))
        for datatype in (TEXT, PIN):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                # the pin box under the label, or else the top cell's own metal there
                shapes = pin_shapes.interacting(spot)
                if shapes.is_empty():
                    shapes = drawn.interacting(spot)
                if shapes.is_empty():
                    raise LefError(f"label {text.string} on {name} has no pin shape or metal under it in {cell.name}")
                if not (shapes - metal).is_empty():
                    raise LefError(f"pin {text.string} on {name} is not wholly on drawn {name}")
                pins.setdefault(text.string, []).append((name, shapes))
    return pins


def coordinates(points, dbu, shift):
    return " ".join(f"{(point.x - shift.x) * dbu:.3f} {(point.y - shift.y) * dbu:.3f}" for point in points)


def shape_lines(region, dbu, shift, indent):
    parts = []
    for polygon in region.each():
        if polygon.holes():
            parts += list(db.Region(polygon).decompose_trapezoids_to_region().each())
        else:
            parts.append(polygon)
    lines = []
    for polygon in parts:
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {coordinates([box.p1, box.p2], dbu, shift)} ;")
        else:
            lines.append(f"{indent}POLYGON {coordinates(list(polygon.each_point_hull()), dbu, shift)} ;")
    return lines


def off_edge(box, pins):
    """Ports with no shape on the bounding box's edge, which the obstructions would wall in."""
    ports = []
    for port, shapes in pins.items():
        edges = [(layer, region.bbox()) for layer, region in shapes]
        if not any(pin.left == box.left or pin.right == box.right or pin.bottom == box.bottom or pin.top == box.top
                   for _, pin in edges):
            ports.append(port)
    return ports


def write_lef(layout, cell, table, inner_pins=False):
    dbu = layout.dbu
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{cell.name} is empty")
    shift = box.p1
    pins = find_pins(layout, cell)
    unknown = sorted(set(pins) - set(table))
    if unknown:
        raise LefError(f"labels {', '.join(unknown)} are not in the port table")
    missing = [port for port in table if port not in pins]
    if missing:
        raise LefError(f"ports {', '.join(missing)} have no label in {cell.name}")
    walled = off_edge(box, pins)
    if walled and not inner_pins:
        raise LefError(f"ports {', '.join(walled)} do not reach the edge of {cell.name}'s bounding box "
                       f"{box.to_dtype(dbu)}, so a router could not reach them through the obstructions")

    width = box.width() * dbu
    height = box.height() * dbu
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} {-shift.x * dbu:.3f} {-shift.y * dbu:.3f} ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    pin_area = {name: db.Region() for name, _ in METALS}
    for port, (direction, use) in table.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in pins[port]:
            pin_area[layer] += region
            lines.append(f"      LAYER {layer} ;")
            lines += shape_lines(region, dbu, shift, "        ")
        lines += ["    END", f"  END {port}"]

    # everything else on each routing layer is obstruction, the pins cut out
    lines.append("  OBS")
    for layer, _ in METALS:
        obstruction = db.Region(box) - pin_area[layer].merged()
        lines.append(f"    LAYER {layer} ;")
        lines += shape_lines(obstruction, dbu, shift, "      ")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines), shift, (width, height), {port: len(shapes) for port, shapes in pins.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    parser.add_argument("--ports", nargs="+", help="NAME:DIRECTION[:USE] for a block other than the macro")
    parser.add_argument("--inner-pins", action="store_true", help="allow pins away from the edge, as in a block")
    arguments = parser.parse_args()
    try:
        table = port_table(arguments.ports) if arguments.ports else PORTS
        layout = db.Layout()
        layout.read(arguments.gds)
        cell = top_cell(layout, arguments.cell)
        text, shift, size, counts = write_lef(layout, cell, table, arguments.inner_pins)
    except (LefError, RuntimeError) as error:
        sys.exit(f"write_lef: {arguments.gds}: {error}")

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"{cell.name}: {size[0]:.3f} x {size[1]:.3f} um, {len(counts)} pins")
    if shift.x or shift.y:
        print(f"{cell.name}: the GDS origin is not at its lower left, so the LEF is shifted by "
              f"({-shift.x * layout.dbu:.3f}, {-shift.y * layout.dbu:.3f}) um and FOREIGN carries the offset")


if __name__ == "__main__":
    main()
