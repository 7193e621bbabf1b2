from pathlib import Path

import pytest

from wufas import deps

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "deps"


def test_project_requirements_include_the_test_extra():
    assert deps.requirements(ROOT / "pyproject.toml") == ["gdstk>=0.9", "pytest>=7"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        deps.requirements(tmp_path / "pyproject.toml")


def test_garbled_file_fails():
    with pytest.raises(SystemExit, match="no readable"):
        deps.requirements(CASES / "garbled.toml")


def test_unknown_extra_fails():
    with pytest.raises(SystemExit, match="no extra"):
        deps.requirements(ROOT / "pyproject.toml", extras=("docs",))


def test_empty_requirement_fails(tmp_path):
    path = tmp_path / "pyproject.toml"
    path.write_text('[project]\nname = "x"\ndependencies = [""]\n')
    with pytest.raises(SystemExit, match="no usable"):
        deps.requirements(path, extras=())
