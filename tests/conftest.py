import shutil

import pytest

from helpers import ROOT


@pytest.fixture
def nokit(tmp_path):
    """A PDK_ROOT that holds no kit, under the made-up name nokit."""
    place = tmp_path / "nokit"
    place.mkdir()
    return place


@pytest.fixture
def project(tmp_path):
    """A copy of the project's sources, where make may run without touching the checkout."""
    copy = tmp_path / "project"
    copy.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, copy / name)
    for name in ("kumo", "scripts", "cells", "verilog", "lef"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    return copy
