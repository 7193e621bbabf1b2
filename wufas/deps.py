"""Install the package's Python dependencies without the package: python -m wufas.deps."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

COMMAND = "python -m wufas.deps"


def requirements(pyproject, extras=("test",)):
    """The dependencies and the named extras of a pyproject.toml."""
    path = Path(pyproject)
    try:
        project = tomllib.loads(path.read_text())["project"]
    except FileNotFoundError:
        raise SystemExit(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"{path} has no readable [project] table: {error}") from None
    wanted = list(project.get("dependencies", []))
    optional = project.get("optional-dependencies", {})
    for extra in extras:
        if extra not in optional:
            raise SystemExit(f"{path} has no extra {extra!r}")
        wanted += optional[extra]
    if not wanted or not all(isinstance(item, str) and item.strip() for item in wanted):
        raise SystemExit(f"{path} lists no usable requirement")
    return wanted


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("pyproject", nargs="?", default="pyproject.toml")
    parser.add_argument("--stamp", type=Path, help="file written once the install has succeeded")
    args = parser.parse_args(argv)

    wanted = requirements(args.pyproject)
    subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--disable-pip-version-check", *wanted], check=True)
    if args.stamp:
        args.stamp.parent.mkdir(parents=True, exist_ok=True)
        args.stamp.write_text("\n".join(wanted) + "\n")
    print(f"installed {', '.join(wanted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
