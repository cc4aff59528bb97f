"""The convergence bench's measure (benches/convergence.py): the change of the sub-eyes from the
run at a quarter of the lane's step ceiling (the reference, b) to the run at the ceiling (a),
c_i = |a_i - b_i| / b_i x 100, and the worst of the three; its two decks under KLU, and the
Sparse 1.3 rerun of a deck that fails under KLU (real ngspice on a hand-written deck, no kit)."""

import numpy as np
import pytest

from benches import convergence as cv
from benches import lib


def test_known_changes_and_the_worst_of_three():
    """a = 100, 90, 110 mV against b = 101, 91.8, 110 mV: 0.990 %, 1.961 %, 0 %; the worst is
    the middle sub-eye's."""
    ch = cv.subeye_change([0.100, 0.090, 0.110], [0.101, 0.0918, 0.110])
    assert ch.change_pct == pytest.approx((100 / 101, 180 / 91.8, 0.0), abs=1e-9)
    assert ch.worst_pct == pytest.approx(180 / 91.8, abs=1e-9)
    assert ch.worst_index == 1


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_the_worst_is_found_wherever_it_is(worst):
    """Unequal changes 0.5 %, 1 % and 3 %, the 3 % one in each place in turn."""
    b = np.array([0.100, 0.100, 0.100])
    changes = [0.005, 0.010]
    changes.insert(worst, 0.030)
    a = b * (1 - np.array(changes))
    ch = cv.subeye_change(a, b)
    assert ch.worst_index == worst
    assert ch.worst_pct == pytest.approx(3.0, abs=1e-9)


def test_the_reference_is_the_quarter_step_run_in_both_orders():
    """a = 98 mV, b = 100 mV: 2.000 %; swapped (a = 100, b = 98): 2.041 %. A measure that
    divided by the other run would give the other figure; a sign error would give 0."""
    lo, hi = [0.098, 0.1, 0.1], [0.100, 0.1, 0.1]
    assert cv.subeye_change(lo, hi).worst_pct == pytest.approx(2.0, abs=1e-9)
    assert cv.subeye_change(hi, lo).worst_pct == pytest.approx(200 / 98, abs=1e-9)
    # a larger sub-eye at the coarse ceiling is a change too, not a negative one
    assert cv.subeye_change([0.102, 0.1, 0.1], hi).worst_pct == pytest.approx(2.0, abs=1e-9)


def test_a_closed_sub_eye_at_the_lanes_ceiling_reads_as_more_than_a_hundred_percent():
    assert cv.subeye_change([-0.010, 0.1, 0.1], [0.020, 0.1, 0.1]).worst_pct == pytest.approx(150.0)


@pytest.mark.parametrize("a, b", [
    ([0.1, 0.1, 0.1], [0.1, 0.0, 0.1]),              # the reference's sub-eye closed: no ratio
    ([0.1, 0.1, 0.1], [0.1, -0.01, 0.1]),
    ([0.1, 0.1], [0.1, 0.1, 0.1]),                   # two sub-eyes
    ([0.1, 0.1, 0.1], [0.1, 0.1, 0.1, 0.1]),         # four
    ([0.1, np.nan, 0.1], [0.1, 0.1, 0.1]),           # not finite
    ([0.1, 0.1, 0.1], [0.1, np.inf, 0.1]),
])
def test_garbled_or_closed_input_fails(a, b):
    with pytest.raises(lib.BenchError):
        cv.subeye_change(a, b)


def test_the_two_ceilings_are_the_lanes_and_a_quarter_of_it():
    assert cv.CEILINGS_S == (lib.MAX_STEP_S, lib.MAX_STEP_S / 4)
    assert cv.CEILINGS_S[0] == pytest.approx(5e-12)
    assert [cv.ceiling_tag(h) for h in cv.CEILINGS_S] == ["ceiling_5ps", "ceiling_1.25ps"]


def test_the_words_hold_every_symbol_the_receiver_reads():
    """Skipped and compared symbols, half the latency searched and the margin: 16 + 200 + 20 +
    6 = 242 symbols, four words of 64."""
    assert cv.words_needed(200) == 4
    n = cv.words_needed(cv.CONVERGENCE_SYMBOLS)
    assert n * 64 >= lib.SKIP_SYMBOLS + cv.CONVERGENCE_SYMBOLS + lib.MAX_LATENCY_UI // 2 + 6
    assert (n - 1) * 64 < lib.SKIP_SYMBOLS + cv.CONVERGENCE_SYMBOLS + lib.MAX_LATENCY_UI // 2 + 6


def test_sampling_instant_is_the_same_across_the_grids_wrap():
    """The CI run of 09ee6f8 at tt: the run at 5 ps reported latency 8 UI, phase 33/64, the run at
    1.25 ps latency 9 UI, phase 32/64. Their first passes found the eye at phase 63 of UI 8 and at
    phase 0 of UI 9, so lane.measure moved the second pass's grid start by +31/64 and -32/64 of a
    UI from the first symbol's start t_f (3.25 UI): both sample symbol 0 at t_f + 9 UI. One UI
    (or one sixty-fourth) more in either argument, or a phase read in UI rather than samples,
    would move it."""
    ui, p = lib.UI_S, lib.POINTS_PER_UI
    t_f = 3.25 * ui
    coarse = cv.sampling_instant_s(t_f + 31 / p * ui, 8, 33)
    fine = cv.sampling_instant_s(t_f - 32 / p * ui, 9, 32)
    assert coarse == pytest.approx(t_f + 9 * ui, abs=1e-16)
    assert fine == pytest.approx(coarse, abs=1e-16)
    assert coarse == pytest.approx(1196.29e-12, abs=0.01e-12)
    assert cv.sampling_instant_s(0.0, 2, 32) == pytest.approx(2.5 * ui, abs=1e-16)
    assert cv.sampling_instant_s(0.0, 3, 32) - cv.sampling_instant_s(0.0, 2, 32) == pytest.approx(ui, abs=1e-16)
    assert cv.sampling_instant_s(0.0, 2, 33) - cv.sampling_instant_s(0.0, 2, 32) == pytest.approx(ui / p, abs=1e-16)


def test_both_runs_are_written_under_the_lanes_method_at_h_and_a_quarter_of_it(tmp_path):
    """The row's definition: the reference is a quarter of the lane's ceiling under the same
    solver settings. lane.write_deck (the ideal stage: no cells needed) at each of CEILINGS_S
    writes LANE_OPTIONS once and the transient's ceiling at 5 ps and 1.25 ps; the decks differ in
    that line alone."""
    from benches import lane
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
    sent = [0, 1, 2, 3] * 8
    decks = []
    for h_s in cv.CEILINGS_S:
        folder = tmp_path / cv.ceiling_tag(h_s)
        folder.mkdir()
        deck, _ = lane.write_deck(folder, "ideal", tmp_path / "header.spice", None, None, sent, c,
                                  4e-9, max_step_s=h_s)
        decks.append(deck.read_text().splitlines())
    for lines in decks:
        options = [ln for ln in lines if ln.startswith(".options")]
        assert options == [lane.LANE_OPTIONS]
    tran = [[ln for ln in lines if ln.startswith("tran ")] for lines in decks]
    assert tran[0] == ["tran 0.5p 4000.0p 0 5p $ step ceiling"]
    assert tran[1] == ["tran 0.5p 4000.0p 0 1.25p $ step ceiling"]
    differ = [(a, b) for a, b in zip(*decks) if a != b]
    assert len(decks[0]) == len(decks[1]) and differ == [(tran[0][0], tran[1][0])]


def drv_decks(tmp_path):
    """cv.write_deck (the stage drv, as the bench writes it) at each of CEILINGS_S, on header and
    cell paths that are only included, not read: no kit needed."""
    from tl import prbs
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
    words = prbs.words(2)
    files = lib.SignoffFiles(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    decks = []
    for h_s in cv.CEILINGS_S:
        folder = tmp_path / cv.ceiling_tag(h_s)
        folder.mkdir()
        deck, _ = cv.write_deck(folder, files, prbs.planes_from_words(words),
                                np.array(prbs.symbols_from_words(words)), c, 4e-9, h_s)
        decks.append(deck.read_text())
    return decks


def test_both_decks_run_under_klu_beside_the_lanes_options(tmp_path):
    """The bench's two decks: the lane's options line, then KLU_OPTIONS (the form that
    characterise.run_deck's KLU_OPTION reads), no .nodeset or .ic; they differ in the
    transient's ceiling alone. Under Sparse 1.3 (run_deck's rewrite) the deck keeps the lane's
    line and trap, and loses KLU."""
    from benches import characterise, lane
    decks = drv_decks(tmp_path)
    for text in decks:
        lines = text.splitlines()
        assert [ln for ln in lines if ln.startswith(".options")] == [lane.LANE_OPTIONS, cv.KLU_OPTIONS]
        assert len(characterise.KLU_OPTION.findall(text)) == 1
        assert not [ln for ln in lines if ln.lower().startswith((".nodeset", ".ic"))]
        sparse = characterise.KLU_OPTION.sub(r"\1 $ Sparse 1.3: this deck failed under KLU", text)
        assert " klu" not in sparse and lane.LANE_OPTIONS in sparse.splitlines()
        assert ".options method=trap $ Sparse 1.3: this deck failed under KLU" in sparse.splitlines()
    # each in its own folder, with its own copy of the partial slice, the same in both
    a, b = (d.replace(cv.ceiling_tag(h), "FOLDER").splitlines() for d, h in zip(decks, cv.CEILINGS_S))
    slices = [(tmp_path / cv.ceiling_tag(h) / "tx_slice_drv.spice").read_text() for h in cv.CEILINGS_S]
    assert slices[0] == slices[1]
    differ = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and differ == [("tran 0.5p 4000.0p 0 5p $ step ceiling",
                                            "tran 0.5p 4000.0p 0 1.25p $ step ceiling")]


def test_under_klu_takes_one_lane_options_line_and_no_seed():
    from benches import lane
    body = ["t", "R1 a 0 1k", lane.LANE_OPTIONS, ".control", "op", ".endc", ".end"]
    out = cv.under_klu("\n".join(body) + "\n").splitlines()
    assert out[2:4] == [lane.LANE_OPTIONS, cv.KLU_OPTIONS]
    assert cv.under_klu("\n".join(out) + "\n") == "\n".join(out) + "\n"     # already under KLU
    for bad in (body[:2] + body[3:],                                          # no lane options
                body[:3] + [lane.LANE_OPTIONS] + body[3:],                    # two
                body[:3] + [".nodeset v(a)=0"] + body[3:],                    # a seed KLU may refuse
                body[:3] + [".IC v(a)=0"] + body[3:]):
        with pytest.raises(lib.BenchError):
            cv.under_klu("\n".join(bad) + "\n")


# A hand-written deck that ngspice 45 fails under KLU and solves under Sparse 1.3: a .nodeset on a
# node that only a voltage source and an inductor touch, whose diagonal no element stamps (KLU:
# "The needed element doesn't exist in the matrix, but KLU mode cannot create a new element",
# then no analysis and no record; Sparse 1.3 creates the element). No kit device in it.
REFUSED_UNDER_KLU = """klu rerun case: a .nodeset that KLU refuses
V1 vb 0 0.5
L1 vb nl 1n
R1 nl 0 1k
C1 nl 0 1p
.options method=trap reltol=1e-3
{klu}
.nodeset v(vb)=0.5
.control
tran 1p 100p 0 1p
set wr_singlescale
wrdata out.dat v(nl)
quit
.endc
.end
"""


def case_deck(tmp_path, seed=True):
    text = REFUSED_UNDER_KLU.format(klu=cv.KLU_OPTIONS)
    if not seed:
        text = text.replace(".nodeset v(vb)=0.5\n", "")
    deck = tmp_path / "lane.sp"
    deck.write_text(text)
    return deck


def test_a_deck_that_fails_under_klu_runs_again_under_sparse(tmp_path, capsys):
    """Real ngspice on the case: the KLU run leaves no record (its log holds KLU's refusal), the
    rerun under Sparse 1.3 (lane_sparse.sp) gives it, and the bench is told which solver did."""
    deck = case_deck(tmp_path)
    cpu_s, solver = cv.run_deck(deck, "out.dat")
    assert solver == "Sparse 1.3 (KLU failed)" and cpu_s >= 0.0
    assert "KLU mode cannot create a new element" in (tmp_path / "lane.log").read_text()
    sparse = tmp_path / "lane_sparse.sp"
    assert " klu" not in sparse.read_text()
    assert "Using SPARSE 1.3" in (tmp_path / "lane_sparse.log").read_text()
    rec = lib.read_wrdata(tmp_path / "out.dat", 1, min_rows=10, time_scale=True)
    assert rec[-1, 1] == pytest.approx(0.5, abs=1e-6)          # nl follows vb through L1
    assert "did not solve under KLU (lane.log" in capsys.readouterr().err


def test_a_deck_that_solves_under_klu_is_not_run_again(tmp_path):
    deck = case_deck(tmp_path, seed=False)
    assert cv.run_deck(deck, "out.dat")[1] == "KLU"
    assert "Using KLU" in (tmp_path / "lane.log").read_text()
    assert not (tmp_path / "lane_sparse.sp").exists()


def test_a_deck_that_fails_under_both_stops(tmp_path):
    """The case asked for a record that neither run writes: KLU's failure, then Sparse 1.3's."""
    deck = case_deck(tmp_path)
    with pytest.raises(lib.BenchError, match="lane_sparse.sp"):
        cv.run_deck(deck, "never.dat")
