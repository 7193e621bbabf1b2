"""GDS, LEF and .mag views of geometry cells."""

import subprocess
from pathlib import Path

import gdstk


PURPOSE_PIN = {"li1": "li1_pin", "met1": "met1_pin", "met2": "met2_pin"}
LEF_LAYERS = ("li1", "met1", "met2")


def _gds_cell(cell, library, done):
    if cell.name in done:
        return done[cell.name]
    out = gdstk.Cell(cell.name)
    done[cell.name] = out
    rules = cell.rules
    for shape in cell.rects:
        layer, datatype = rules.layer(shape.layer)
        out.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000),
                                layer=layer, datatype=datatype))
    for name, pin in cell.pins.items():
        for shape in pin["shapes"]:
            if shape.layer in PURPOSE_PIN:
                layer, datatype = rules.layer(PURPOSE_PIN[shape.layer])
                out.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000),
                                        layer=layer, datatype=datatype))
    for label in cell.labels:
        layer, texttype = rules.layer(label.layer)
        out.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=layer, texttype=texttype))
    for instance in cell.instances:
        child = _gds_cell(instance.cell, library, done)
        out.add(gdstk.Reference(child, (instance.x / 1000, instance.y / 1000), x_reflection=instance.mirror))
    library.add(out)
    return out


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    _gds_cell(cell, library, {})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def _um(value):
    return f"{value / 1000:.3f}"


def _inside(shape, outer):
    return (shape.layer == outer.layer and outer.x0 <= shape.x0 and shape.x1 <= outer.x1
            and outer.y0 <= shape.y0 and shape.y1 <= outer.y1)


def lef_macro(cell, cell_class="CORE", site="unithd", symmetry=None):
    """One MACRO: pins on their own metal, every other li1, met1 and met2 shape as OBS.

    Shapes of placed instances are flattened into the macro. A macro's pin may
    be drawn by an instance, so an instance shape inside a pin shape is the pin's.
    """
    lines = [f"MACRO {cell.name}", f"  CLASS {cell_class} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;"]
    if symmetry is None:
        symmetry = "X Y R90" if cell_class == "BLOCK" and site else "X Y"
    lines.append(f"  SYMMETRY {symmetry} ;")
    if site:
        lines.append(f"  SITE {site} ;")
    pinned = set()
    for name in sorted(cell.pins, key=lambda n: (n in ("VPWR", "VGND"), n)):
        pin = cell.pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if name in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in LEF_LAYERS:
            shapes = [s for s in pin["shapes"] if s.layer == layer]
            if shapes:
                lines.append(f"      LAYER {layer} ;")
                for s in shapes:
                    lines.append(f"        RECT {_um(s.x0)} {_um(s.y0)} {_um(s.x1)} {_um(s.y1)} ;")
                    pinned.add(id(s))
        lines += ["    END", f"  END {name}"]
    pin_shapes = [s for pin in cell.pins.values() for s in pin["shapes"]]
    obstruction = [s for s in cell.rects if s.layer in LEF_LAYERS and id(s) not in pinned]
    for instance in cell.instances:
        for s in instance.flat_rects():
            if s.layer in LEF_LAYERS and not any(_inside(s, pin) for pin in pin_shapes):
                obstruction.append(s)
    if obstruction:
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            shapes = [s for s in obstruction if s.layer == layer]
            if shapes:
                lines.append(f"    LAYER {layer} ;")
                for s in sorted(shapes, key=lambda s: (s.y0, s.x0, s.y1, s.x1)):
                    lines.append(f"      RECT {_um(s.x0)} {_um(s.y0)} {_um(s.x1)} {_um(s.y1)} ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def write_lef(cells, path, command):
    header = [f"# Written by {command}; do not edit.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;', ""]
    body = "\n".join(lef_macro(cell, *cls) for cell, cls in cells)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(header) + body + "\nEND LIBRARY\n")


MAG_SCRIPT = """\
gds readonly false
gds flatglob *
gds read {gds}
load {name}
select top cell
writeall force {name}
quit -noprompt
"""


def write_mag(name, gds, folder, pdk_root):
    """Magic reads the GDS and saves NAME.mag in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = folder / f"{name}.tcl"
    script.write_text(MAG_SCRIPT.format(gds=Path(gds).resolve(), name=name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.name)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not (folder / f"{name}.mag").exists():
        raise RuntimeError(f"magic did not write {name}.mag:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder / f"{name}.mag"
