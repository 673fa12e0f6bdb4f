import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="session")
def spec():
    from obtau import specification

    return specification.load()


@pytest.fixture
def build_tmp(tmp_path, monkeypatch):
    """Point the benches' build folder at a temporary one."""
    from obtau.benches import ngspice

    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    return tmp_path
