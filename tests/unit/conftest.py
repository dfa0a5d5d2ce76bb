from pathlib import Path

import pytest

from gapel import spec

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
UNIT_CASES = CASES / "unit"


@pytest.fixture(scope="session")
def header():
    return spec.read_header(UNIT_CASES / "header_ns_pj.lib")


@pytest.fixture(scope="session")
def kit_spec():
    return spec.load(CASES / "spec.toml")


@pytest.fixture
def unit_cases(monkeypatch):
    monkeypatch.setenv("UNIT_CASES", str(UNIT_CASES))
    return UNIT_CASES
