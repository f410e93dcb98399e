#-------------------------------------------------------------------------------
# conftest.py  shared pytest setup for the model tests
#-------------------------------------------------------------------------------
import pathlib
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


@pytest.fixture(scope="session")
def repo():
    return REPO
