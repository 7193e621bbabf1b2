"""Write every cell's GDS, .mag and LEF: python -m wufas.build OUT."""

import argparse
import os
import sys
from pathlib import Path

from . import structures, template, writers
from .cells import GENERATORS as CELLS, LEF_CLASS as CELL_CLASS

# macros come last, so the row cells keep their place in the LEF
GENERATORS = {**CELLS, **structures.MACROS}
LEF_CLASS = {**CELL_CLASS, **{name: ("BLOCK", None) for name in structures.MACROS}}
ORDER = sorted(CELLS) + sorted(structures.MACROS)

COMMAND = "python -m wufas.build"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("out", type=Path, help="build folder (gds/, mag/, lef/ are written below it)")
    parser.add_argument("--cells", nargs="*", default=ORDER)
    parser.add_argument("--no-mag", action="store_true", help="skip Magic's .mag views")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in GENERATORS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")

    built = []
    for name in args.cells:
        cell = GENERATORS[name].build()
        template.check_hvtp(cell)
        gds = args.out / "gds" / f"{name}.gds"
        writers.write_gds(cell, gds)
        if not args.no_mag:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                sys.exit("PDK_ROOT is not set; Magic needs the kit to write .mag views")
            writers.write_mag(name, gds, args.out / "mag", pdk_root)
        built.append((cell, LEF_CLASS[name]))
        print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")

    writers.write_lef(built, args.out / "lef" / "wufas.lef", COMMAND)
    return 0


if __name__ == "__main__":
    sys.exit(main())
