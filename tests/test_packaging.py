import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def setuptools_build(folder):
    """setuptools' own build step, as pip install . runs it, in a copy of the project."""
    result = subprocess.run([sys.executable, "-c", "import setuptools; setuptools.setup()", "build"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "wufas"
    folder.mkdir()
    for name in ("pyproject.toml", "setup.cfg"):
        shutil.copy(ROOT / name, folder / name)
    shutil.copytree(ROOT / "wufas", folder / "wufas", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def test_setuptools_builds_outside_the_liberty_folder(copy):
    setuptools_build(copy)
    assert (copy / "build" / "setuptools" / "lib" / "wufas" / "__init__.py").is_file()
    assert not (copy / "build" / "lib").exists()


def test_without_the_setting_setuptools_writes_into_build_lib(copy):
    (copy / "setup.cfg").unlink()
    setuptools_build(copy)
    assert (copy / "build" / "lib" / "wufas" / "__init__.py").is_file()
