# ==============================================================================
# test_model_cases.py  committed parameter files against the tree
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import digest as dg  # noqa: E402
import make_params as mp  # noqa: E402
import params as pf  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", sorted(mp.RUNS))
def test_parameter_file_was_made_from_this_tree(name):
    text = (CASES / name).read_text()
    assert dg.recorded(text) == dg.digest(dg.EXTRACTION), \
        f"{name} was made from another tree; run make model-params"
    pf.loads(text)

