# ==============================================================================
# test_digest.py  digest of the sources that model runs read
# ==============================================================================
import hashlib

import pytest

from model import digest as dg


def tree(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


# known answer

def test_digest_of_one_file_is_its_framed_path_and_bytes(tmp_path):
    tree(tmp_path, {"a/b.sp": "x\n"})
    name, body = b"a/b.sp", b"x\n"
    expected = hashlib.sha256(len(name).to_bytes(4, "big") + name + len(body).to_bytes(8, "big") + body)
    assert dg.digest(["a/*.sp"], tmp_path) == expected.hexdigest()


def test_digest_does_not_depend_on_pattern_order(tmp_path):
    tree(tmp_path, {"a/b.sp": "1", "c/d.py": "2"})
    assert dg.digest(["a/*.sp", "c/*.py"], tmp_path) == dg.digest(["c/*.py", "a/*.sp"], tmp_path)


def test_a_changed_byte_or_a_moved_file_changes_the_digest(tmp_path):
    tree(tmp_path, {"a/b.sp": "1", "a/c.sp": "2"})
    before = dg.digest(["a/*.sp"], tmp_path)
    (tmp_path / "a/c.sp").write_text("3")
    changed = dg.digest(["a/*.sp"], tmp_path)
    (tmp_path / "a/c.sp").rename(tmp_path / "a/e.sp")
    moved = dg.digest(["a/*.sp"], tmp_path)
    assert len({before, changed, moved}) == 3


def test_content_does_not_leak_across_file_boundaries(tmp_path):
    first = tree(tmp_path / "one", {"a/b.sp": "12", "a/c.sp": "3"})
    second = tree(tmp_path / "two", {"a/b.sp": "1", "a/c.sp": "23"})
    assert dg.digest(["a/*.sp"], first) != dg.digest(["a/*.sp"], second)


def test_stamp_is_read_back(tmp_path):
    tree(tmp_path, {"a/b.sp": "1"})
    text = dg.stamp(["a/*.sp"], tmp_path) + "\nvalue 1\n"
    assert dg.recorded(text) == dg.digest(["a/*.sp"], tmp_path)


def test_training_covers_extraction():
    assert set(dg.files(dg.EXTRACTION)) < set(dg.files(dg.TRAINING))


# bad input

def test_pattern_without_a_file_fails(tmp_path):
    tree(tmp_path, {"a/b.sp": "1"})
    with pytest.raises(dg.DigestError):
        dg.digest(["a/*.sp", "rtl/*.sv"], tmp_path)


@pytest.mark.parametrize("text", ["value 1\n", "# digest sha256:abc of nothing\n",
                                  "# digest sha256:" + "0" * 64 + "\n# digest sha256:" + "1" * 64 + "\n"])
def test_missing_short_or_doubled_digest_line_fails(text):
    with pytest.raises(dg.DigestError):
        dg.recorded(text)


# netlist digest

def test_netlist_digest_ignores_comments_and_sees_a_changed_device():
    base = dg.netlist("* The cells of bench model\nr1 a b 1k\n")
    assert dg.netlist("* The cells of bench lane\n  * note\nr1 a b 1k\n") == base
    assert dg.netlist("* The cells of bench model\nr1 a b 2k\n") != base
    assert dg.recorded_netlist("# digest sha256:" + "0" * 64 + "\n" + dg.netlist_stamp("r1 a b 1k\n")) == base


@pytest.mark.parametrize("text", ["", "# netlist sha256:abc\n", (dg.netlist_stamp("r1 a b 1k") + "\n") * 2])
def test_missing_short_or_doubled_netlist_line_fails(text):
    with pytest.raises(dg.DigestError):
        dg.recorded_netlist(text)
