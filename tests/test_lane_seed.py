"""The lane bench's reader of an operating point (the seed of stage full's .nodeset), and the
library's ngspice runner on the seed decks."""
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
    (tmp_path / "seed.txt").write_text("pad_p = 1.98\n")
    deck = tmp_path / "seed.sp"
    deck.write_text("a clean run that prints nothing\n"
                    "V1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        lib.run_ngspice(deck, "seed.txt")


def test_deck_that_cannot_run_stops(tmp_path):
    """A device with no model: ngspice prints errors and the bench stops. (A circuit with no
    operating point at all, a current source into a capacitor, does not serve here: ngspice 45
    falls back to its transient operating point and reports success.)"""
    deck = tmp_path / "seed.sp"
    deck.write_text("a device with no model\n"
                    "R1 a 0 1k\nQ1 a a 0 nomodel_npn\n.control\nop\nprint all > seed.txt\nquit\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        lib.run_ngspice(deck, "seed.txt")


# The core seed deck's starts (lane.core_seed_lines): every mux latch at the state of the stream
# that reaches it, bit 8j + 7 of the first plane cycle (slot 7, as the seed_core stand-ins hold).
SEED_CORNER = lib.Corner(name="ff", vdd=1.26, vcc=2.625, temp=-20.0)


def seed_starts(planes) -> dict:
    out = {}
    for ln in lane.core_seed_lines(planes, SEED_CORNER):
        if ln.startswith(".nodeset"):
            for item in ln.split()[1:]:
                name, value = item.split("=")
                out[name] = float(value)
    return out


def test_latches_start_at_their_streams_state_with_the_p_side_high_for_a_one():
    # MSB plane: stream 2 alone at 1 (bit 8*2 + 7); LSB plane: stream 3 alone at 1 (bit 31)
    starts = seed_starts([(1 << 23, 1 << 31), (0, 0)])
    hi, lo = 2.625, 2.625 - lib.D_SWING_V
    for mux in ("xmuxm", "xmuxtm"):
        assert starts[f"v(xtx.{mux}.r2_p)"] == pytest.approx(hi)
        assert starts[f"v(xtx.{mux}.r2_n)"] == pytest.approx(lo)
        assert starts[f"v(xtx.{mux}.p2_p)"] == pytest.approx(hi)
        for latch in ("p0", "p1", "p3", "r1", "r3a", "r3"):
            assert starts[f"v(xtx.{mux}.{latch}_p)"] == pytest.approx(lo)
            assert starts[f"v(xtx.{mux}.{latch}_n)"] == pytest.approx(hi)
    for mux in ("xmuxl", "xmuxtl"):
        for latch in ("p3", "r3a", "r3"):
            assert starts[f"v(xtx.{mux}.{latch}_p)"] == pytest.approx(hi)
        for latch in ("p0", "p1", "p2", "r1", "r2"):
            assert starts[f"v(xtx.{mux}.{latch}_p)"] == pytest.approx(lo)


def test_other_slots_and_the_second_cycle_do_not_set_the_start():
    # bit 8*2 + 6 (slot 6 of stream 2) and the second cycle's slot 7 are not what t = 0 holds
    starts = seed_starts([(1 << 22, 0), ((1 << 32) - 1, (1 << 32) - 1)])
    assert all(starts[f"v(xtx.xmuxm.{l}_p)"] < starts[f"v(xtx.xmuxm.{l}_n)"]
               for l in lane.MUX_LATCH_SOURCES)


def test_the_pull_down_is_on_the_low_side_of_each_latch():
    lines = lane.core_seed_lines([(1 << 23, 0), (0, 0)], SEED_CORNER)
    pulls = {ln.split()[0]: ln.split()[1] for ln in lines if ln.startswith("Iseed_")}
    assert len(pulls) == 4 * 8
    assert pulls["Iseed_xmuxm_r2"] == "xtx.xmuxm.r2_n"      # stream 2 at 1: n is the low side
    assert pulls["Iseed_xmuxm_r3"] == "xtx.xmuxm.r3_p"      # stream 3 at 0: p is the low side
    assert pulls["Iseed_xmuxl_r2"] == "xtx.xmuxl.r2_p"


def test_every_latch_of_every_mux_and_both_bias_lines_are_started():
    starts = seed_starts([(0, 0), (0, 0)])
    assert len(starts) == 4 * 8 * 2 + 2
    assert starts["v(xtx.ib_mux)"] == pytest.approx(1.0)
    assert starts["v(xtx.ib_ck)"] == pytest.approx(1.0)
