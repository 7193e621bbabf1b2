"""Layout pictures of the adders, drawn by KLayout in batch mode: python3 -m wufas.pictures."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .library import CELLS

COMMAND = "python3 -m wufas.pictures"
FOLDER = Path("build/pictures")
WIDTH = 1600
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

SCRIPT = """\
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

box = view.active_cellview().cell.dbbox()
height = max(200, round(int(width) * box.height() / box.width() * 1.1))
view.zoom_fit()
view.save_image(png, int(width), height)
"""


class PictureError(RuntimeError):
    """A picture that could not be drawn."""


def adders():
    """Every cell of the library with a SUM output."""
    return [name for name, spec in CELLS.items()
            if spec.kind == "logic" and any(output.name == "SUM" for output in spec.outputs)]


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, and the pictures take the kit's KLayout layer properties")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"the kit has no KLayout layer properties at {path}")
    return path


def render(gds, png, timeout=300):
    """Draw one GDS into a PNG; every way it can fail raises PictureError."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise PictureError("klayout is not on PATH")
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    lyp = layer_properties()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "render.py"
        script.write_text(SCRIPT)
        command = [klayout, "-zz", "-r", str(script), "-rd", f"gds={gds.resolve()}",
                   "-rd", f"png={png.resolve()}", "-rd", f"lyp={lyp}", "-rd", f"width={WIDTH}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise PictureError(f"klayout did not draw {gds} within {timeout} s") from None

    if result.returncode != 0:
        raise PictureError(f"klayout failed on {gds} (exit {result.returncode}):\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not png.is_file() or png.read_bytes()[:8] != PNG_SIGNATURE:
        raise PictureError(f"klayout wrote no PNG at {png}")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of NAME.gds")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder for NAME.png")
    parser.add_argument("--cells", nargs="+", default=adders())
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            png = render(args.gds / f"{name}.gds", args.out / f"{name}.png")
            print(f"{name}: {png}")
    except PictureError as error:
        sys.exit(f"{COMMAND}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
