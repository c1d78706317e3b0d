from pathlib import Path

import pytest

from latchmargin import runner

CASES = Path(__file__).parent / "cases"
runner.add_template_dir(CASES)


@pytest.fixture
def cases():
    return CASES
