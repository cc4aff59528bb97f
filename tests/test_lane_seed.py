"""The lane bench's reader of an operating point (the seed of stage full's .nodeset)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

CASES = ROOT / "tests/cases"


def test_reads_nodes_and_leaves_out_internal_nodes_and_branches():
    op = lane.read_op_print(CASES / "op_print_small.txt")
    assert op == {"bvcc": 2.5, "pad_p": pytest.approx(1.9827040575), "xtx.m_p": pytest.approx(2.3481259608)}


@pytest.mark.parametrize("text", ["pad_p = 1.98\nxtx.m_p 2.35\n",       # no '='
                                  "pad_p = 1.98\nxtx.m_p = two\n",     # not a number
                                  "pad_p = nan\n",                     # not finite
                                  "",                                  # empty
                                  "vvcc#branch = 1e-3\n"])             # no node at all
def test_garbled_or_empty_record_stops(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        lane.read_op_print(path)


def test_missing_record_stops(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_op_print(tmp_path / "absent.txt")
