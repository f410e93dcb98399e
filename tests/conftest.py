#-------------------------------------------------------------------------------
# conftest.py  shared pytest setup for the model tests
#-------------------------------------------------------------------------------
import pathlib
import sys
import tomllib

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def row_figures(repo):
    """Figures that the sign-off rows read, by bench."""
    found = {}
    files = ["signoff/semra.toml"]
    while files:
        with open(repo / files.pop(), "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include", [])
        files += [include] if isinstance(include, str) else include
        for row in config.get("spec", []):
            bench, figure = row["figure"].split(".", 1)
            found.setdefault(bench, set()).add(figure)
    return found
