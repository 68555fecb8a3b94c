import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FIXTURES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixtures")


@pytest.fixture
def case():
    """Path of a test input under tests/cases."""
    def path(*parts):
        found = os.path.join(CASES, *parts)
        assert os.path.exists(found), f"no test case {found}"
        return found
    return path
