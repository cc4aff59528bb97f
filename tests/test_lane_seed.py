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


# The whole deck's seed from the two seed decks' records (lane.whole_seed): a hand-made pair of
# records, each node's value unlike every other's, so that a node taken from the wrong deck, a
# cut net under the wrong name or a selector node with the wrong sign is caught.
def _records():
    core = {f"s{k}": 0.0 for k in range(7)} | {"s7": 1.2}
    core |= {f"{pl}{i}": (1.2 if (pl, i) in (("m", 7), ("l", 15)) else 0.0)
             for pl in "ml" for i in range(32)}
    core |= {"bvdd": 1.2, "xtx.xmuxm.r2_p": 2.4996, "xtx.m_p": 2.1965,
             "xtx.xdrv.ep": 9.9,                         # an output-side name: seed_out's, not this
             "ib_dm": 0.3048, "ym0": 1.19, "si_ym0": 1.2, "pad_p": 2.0}
    out = {"bvdd": 1.2, "xtx.xdrv.ep": 5.5, "xtx.xdrv.x1.t": 5.5, "xtx.ib_dm": 0.6025, "pad_p": 1.7152, "m_p": 2.3,
           "si_m_p": 2.19, "xtx.cmp_out_n": 0.65, "cmp_out": 0.65}
    return core, out


def test_whole_seed_takes_each_node_from_its_deck_under_its_whole_deck_name():
    core, out = _records()
    seed = lane.whole_seed(core, out, lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27))
    assert seed["xtx.xmuxm.r2_p"] == 2.4996 and seed["xtx.m_p"] == 2.1965      # core side
    assert seed["xtx.xdrv.ep"] == 5.5 and seed["pad_p"] == 1.7152             # output side
    assert seed["bvdd"] == 1.2                                                   # the bench's nodes
    assert seed["xtx.ib_dm"] == 0.6025          # a core cut net from seed_out, where its users are
    assert "ib_dm" not in seed and "m_p" not in seed                              # cut names left out
    assert not [k for k in seed if k.startswith("si_")]                          # stand-ins left out
    assert seed["cmp_out"] == 0.0 and seed["xtx.cmp_out_n"] == 1.2                # tx_cmp held


def test_selector_seed_passes_slot_7_and_inverts_the_phases():
    core, out = _records()
    seed = lane.whole_seed(core, out, lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27))
    # selector m0 passes m7 (high), l1 passes l15 (high), m1 passes m15 (low)
    assert seed["xtx.ym0"] == 1.2 and seed["xtx.xselm0.cn"] == 1.2 and seed["xtx.xselm0.yb"] == 0.0
    assert seed["xtx.yl1"] == 1.2 and seed["xtx.ym1"] == 0.0 and seed["xtx.xselm1.yb"] == 1.2
    assert seed["xtx.xselm0.sb7"] == 0.0 and seed["xtx.xselm0.sb0"] == 1.2     # s7 high, s0 low
    assert seed["xtx.xsell3.h7"] == 0.0


def test_selector_seed_without_its_inputs_stops():
    core, out = _records()
    del core["l31"]
    with pytest.raises(SystemExit):
        lane.whole_seed(core, out, lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27))


# The core seed deck's sweep record (lane.read_sweep_end): the last point, not the first.
def test_sweep_record_gives_its_last_point_and_leaves_out_internal_nodes_and_currents():
    rec = lane.read_sweep_end(CASES / "sweep_small.raw")
    assert rec == {"bvcc": 2.5, "xtx.xmuxm.r2_p": pytest.approx(2.196507553510566)}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("No. Points: 3", "No. Points: 4"),                   # a point missing
    lambda t: t.replace("\t2.196507553510566e+00", "\tnan"),               # not finite
    lambda t: t.replace("\t2.196507553510566e+00", "\ttwo"),               # not a number
    lambda t: t.replace("Values:", "Data:"),                                 # no values section
    lambda t: t.replace(" 2\t0.000", " 7\t0.000"),                           # last point misnumbered
    lambda t: "",                                                            # empty
])
def test_garbled_sweep_record_stops(tmp_path, edit):
    path = tmp_path / "core.raw"
    path.write_text(edit((CASES / "sweep_small.raw").read_text()))
    with pytest.raises(SystemExit):
        lane.read_sweep_end(path)


# The muxes' latches at t = 0 (lane.latch_bits, check_latch_states): stream j of a plane is
# selector j's input 8 j + 7; R2 holds stream 2, R3a and R3 stream 3, R1 stream 1.
PLANES_ONE = [((1 << 23), (1 << 7) | (1 << 31))]     # m: stream 2 high; l: streams 0 and 3 high


def test_latch_bits_follow_slot_7_of_each_stream():
    bits = lane.latch_bits(PLANES_ONE)
    assert bits["xtx.xmuxm.r2"] == 1 and bits["xtx.xmuxm.p2"] == 1 and bits["xtx.xmuxtm.r2"] == 1
    assert bits["xtx.xmuxm.r3"] == 0 and bits["xtx.xmuxm.r1"] == 0 and bits["xtx.xmuxm.p0"] == 0
    assert bits["xtx.xmuxl.p0"] == 1 and bits["xtx.xmuxl.r3a"] == 1 and bits["xtx.xmuxtl.r3"] == 1
    assert bits["xtx.xmuxl.r2"] == 0


def _core_at(bits, swing_v=0.303, flip=(), balance=()):
    core = {}
    for latch, bit in bits.items():
        if latch in balance:
            core[f"{latch}_p"] = core[f"{latch}_n"] = 2.35
            continue
        b = bit ^ (latch in flip)
        core[f"{latch}_p"], core[f"{latch}_n"] = (2.5, 2.5 - swing_v) if b else (2.5 - swing_v, 2.5)
    return core


def test_latches_at_their_states_pass():
    lane.check_latch_states(_core_at(lane.latch_bits(PLANES_ONE)), PLANES_ONE)


@pytest.mark.parametrize("kw", [dict(flip=("xtx.xmuxm.r2",)),        # the other state, one latch
                                dict(flip=("xtx.xmuxl.r3",)),        # a stream-0 latch the other way
                                dict(balance=("xtx.xmuxtl.r1",)),    # the balance
                                dict(swing_v=0.05)])                  # a shifted balance, every latch
def test_latch_off_its_state_stops(kw):
    bits = lane.latch_bits(PLANES_ONE)
    with pytest.raises(SystemExit):
        lane.check_latch_states(_core_at(bits, **kw), PLANES_ONE)


def test_latch_missing_from_the_record_stops():
    core = _core_at(lane.latch_bits(PLANES_ONE))
    del core["xtx.xmuxtm.r3a_n"]
    with pytest.raises(SystemExit):
        lane.check_latch_states(core, PLANES_ONE)


def test_whole_seed_leaves_out_the_kit_devices_own_nodes():
    core, out = _records()
    core |= {"xtx.xmuxm.xr2.xqc1.t": 4.36, "xtx.xmuxm.xr2.xqc1.s1": 1e-9, "xtx.xbias.xr1.dt": 0.0,
             "xtx.xselm0.xcd.1": 1.2}
    out |= {"xtx.t0": 2.3}                           # the ladder's tap t0: seed_out's
    seed = lane.whole_seed(core, out, lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27))
    assert not [k for k in seed if k.endswith((".t", ".s1", ".dt", ".1"))]
    assert "xtx.xdrv.x1.t" not in seed
    assert seed["xtx.t0"] == 2.3                     # a net of the slice named t0 stays


def test_latch_check_names_the_record_it_stops_on():
    bits = lane.latch_bits(PLANES_ONE)
    rec = _core_at(bits, flip=("xtx.xmuxtm.r3a",))
    with pytest.raises(SystemExit, match="the whole slice's operating point.*xtx.xmuxtm.r3a"):
        lane.check_latch_states(rec, PLANES_ONE, "the whole slice's")


# The last point's sweep value (read_sweep_end with_scale): the sweep ran 1, 0.5, 0 V, so the
# last point's 0 is not the first point's 1.
def test_sweep_end_with_its_scale():
    scale, rec = lane.read_sweep_end(CASES / "sweep_small.raw", with_scale=True)
    assert scale == 0.0 and rec["xtx.xmuxm.r2_p"] == pytest.approx(2.196507553510566)


# The stress bench's temperature sweep (benches/stress.py temp_sweep): from TNOM (27 C) to the
# corner's temperature in equal steps of at most 10 C, ending at the corner's; none at or below
# TNOM.
def test_temp_sweep_ends_at_the_corner():
    from benches import stress as stress_bench
    corner = lambda t: lib.Corner(name="x", vdd=1.14, vcc=2.375, temp=t)
    assert stress_bench.temp_sweep(corner(100.0)) == (27.0, 9.125, 9)
    assert stress_bench.temp_sweep(corner(37.0)) == (27.0, 10.0, 2)
    start, step, n = stress_bench.temp_sweep(corner(47.5))
    assert n == 4 and start + (n - 1) * step == pytest.approx(47.5) and step <= 10.0
    assert stress_bench.temp_sweep(corner(27.0)) is None
    assert stress_bench.temp_sweep(corner(-20.0)) is None
    deck = "t\n.control\nop\nquit\n.endc\n.end\n"
    text = stress_bench.control_temp_sweep(deck, "w.raw", corner(100.0))
    assert "\ndc temp 27 100 9.125 " in text and "write w.raw" in text and "\nop\n" not in text
    with pytest.raises(SystemExit):
        stress_bench.control_temp_sweep("t\n.end\n", "w.raw", corner(100.0))
