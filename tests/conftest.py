import io
import os
import shutil

import pytest

from helpers import ROOT
from kumo.char import models
from kumo.char.runner import Pool

TYPICAL = "typ_1p20V_25C"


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
    for name in ("kumo", "scripts", "spec", "cells", "verilog", "lef"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


@pytest.fixture
def typical(tmp_path):
    """The typical corner and a header that loads its models."""
    corner = models.corners(ROOT / models.LIMITS)[TYPICAL]
    header = tmp_path / "header.spice"
    header.write_text(models.header(corner))
    return corner, header


@pytest.fixture
def workers():
    """ngspice runs at a time for the tests that run a whole library, from make's WORKERS."""
    given = os.environ.get("KUMO_WORKERS")
    if given is None:
        return len(os.sched_getaffinity(0))
    assert given.isdigit() and int(given) >= 1, f"KUMO_WORKERS={given!r} is no count of runs"
    return int(given)


@pytest.fixture
def pool(tmp_path):
    return Pool(tmp_path / "runs", workers=2, init=models.osdi_lines(), out=io.StringIO())
