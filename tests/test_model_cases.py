# ==============================================================================
# test_model_cases.py  committed parameter files against the tree
# ==============================================================================
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
from model import digest as dg
from model import make_params as mp
from model import params as pf

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", sorted(mp.RUNS))
def test_parameter_file_was_made_from_this_tree(name):
    text = mp.target(name).read_text()
    assert dg.recorded(text) == dg.digest(dg.EXTRACTION), \
        f"{name} was made from another tree; run make model-params"
    pf.loads(text)



# committed corner files in the model bench

def test_model_bench_reads_its_own_corner(tmp_path, monkeypatch):
    from benches import model as mb
    monkeypatch.setattr(mb, "CORNER_PARAMS", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\nr1 a b 1k\n")
    line = dg.netlist_stamp(netlist.read_text()) + "\n"
    text = line + mp.target("corner_slow").read_text().split("\n", 3)[3]
    (tmp_path / "model_params_slow.txt").write_text(text)
    assert mb.committed_params("slow", 100.0, netlist)["corner"] == "slow"
    renamed = tmp_path / "renamed.spice"
    renamed.write_text("* The cells of bench lane\nr1 a b 1k\n")
    assert mb.committed_params("slow", 100.0, renamed)["corner"] == "slow"
    with pytest.raises(mb.ModelError):
        mb.committed_params("slow", 0.0, netlist)
    other = tmp_path / "other.spice"
    other.write_text("* The cells of bench model\nr1 a b 2k\n")
    with pytest.raises(mb.ModelError):
        mb.committed_params("slow", 100.0, other)
    (tmp_path / "model_params_fast.txt").write_text(text)
    with pytest.raises(mb.ModelError):
        mb.committed_params("fast", 100.0, netlist)
    with pytest.raises(mb.ModelError):
        mb.committed_params("tt", 27.0, netlist)
    (tmp_path / "model_params_tt.txt").write_text(text.replace("corner 1 slow", "corner 1 tt"))
    with pytest.raises(mb.ModelError):
        mb.committed_params("tt", 27.0, netlist)


def test_corner_files_name_the_netlist_they_were_extracted_from():
    for name in mp.RUNS:
        dg.recorded_netlist(mp.target(name).read_text())
