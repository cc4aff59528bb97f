"""The lane bench's reader of an operating point's print (benches/lane.py read_op_print, which
benches/startup.py reads the bias path's operating points with), and the library's ngspice
runner on decks that write no record or cannot run."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import lane, lib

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


def test_run_that_writes_no_record_stops_despite_a_stale_one(tmp_path):
    """ngspice runs cleanly but writes no record: the record of an earlier run in the same
    folder must not pass for this one."""
    (tmp_path / "op.txt").write_text("pad_p = 1.98\n")
    deck = tmp_path / "op.sp"
    deck.write_text("a clean run that prints nothing\n"
                    "V1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        lib.run_ngspice(deck, "op.txt")


def test_deck_that_cannot_run_stops(tmp_path):
    """A device with no model: ngspice prints errors and the bench stops. (A circuit with no
    operating point at all, a current source into a capacitor, does not serve here: ngspice 45
    falls back to its transient operating point and reports success.)"""
    deck = tmp_path / "op.sp"
    deck.write_text("a device with no model\n"
                    "R1 a 0 1k\nQ1 a a 0 nomodel_npn\n.control\nop\nprint all > op.txt\nquit\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        lib.run_ngspice(deck, "op.txt")
