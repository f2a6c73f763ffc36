import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def kit_root():
    """The kit the tests simulate with, from PDK_ROOT; a test that needs it fails without it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        pytest.fail(f"PDK_ROOT={root} holds no sky130A folder")
    return Path(root)
