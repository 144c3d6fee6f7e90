"""Shared fixtures: the project root, and a fresh run folder under build/ for each test."""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def runs(request) -> Path:
    """A run folder for this test alone (one run folder a worker)."""
    folder = ROOT / "build" / "test-runs" / request.node.name.replace("/", "_").replace("[", "_").replace("]", "")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def pdk_root() -> str:
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set: the kit models live under it")
    return value
