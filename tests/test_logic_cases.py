"""The logic bench's case checks (tb/logic/cases.py) on made-up results: a good training
passes, and each slip the checks are there for is reported."""

import dataclasses
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from tb.logic import cases
from tl import plant, prbs
from tl.plant import IdealCodes
from tl.train import CLK_HZ, Codes, TraceRecord, TrainResult

IDEAL = IdealCodes(z=16, mc=47, lc=47)
MAX_CYCLES = 8000
BY_NAME = {c.name: c for c in cases.CASES}


def trace():
    recs = [TraceRecord(400 + i, "zcal", Codes(16, 32, 32, 0, 1, i // 5, 0), 0, 0)
            for i in range(10)]
    for i in range(40):
        level = 0 if 12 <= i < 24 or i >= 32 else 1     # mc at level 1, lc at level 0, mc, lc
        recs.append(TraceRecord(700 + i, "ltrim", Codes(16, 47, 47, 0, 2 + level, 0, level), 0, 0))
    return tuple(recs)


def good():
    return TrainResult(z=16, mc=48, lc=46, tc=10, cycles=2495, train_us=2495 / CLK_HZ * 1e6,
                       reached_data=True, flags=(), state="data", comparisons=50, trace=trace(),
                       sleep_codes=None, wake_cycles=None, wake_comparisons=None)


def problems(name, result, levels=None):
    """The case's problems; levels: the ideal codes at the result's z (default: IDEAL's level
    codes, a made-up plant whose levels do not move with z)."""
    if levels is None:
        levels = dataclasses.replace(IDEAL, z=result.z)
    return cases.check(BY_NAME[name], result, IDEAL, MAX_CYCLES, levels)


def test_good_cold_training_passes():
    assert problems("cold_tt", good()) == []


# a made-up plant where z 17 moves the levels: the trim's ideal codes there are mc 49, lc 45
LEVELS_Z17 = IdealCodes(z=17, mc=49, lc=45)


def test_level_codes_are_judged_at_the_z_found():
    # z one above its ideal (within the tolerance) and mc, lc on the ideal codes at that z:
    # passes, though mc is two above IDEAL's 47 and lc two below
    at_17 = dataclasses.replace(good(), z=17, mc=49, lc=45)
    assert problems("offset_plus_3sigma_ff", at_17, LEVELS_Z17) == []
    # the ideal z's level codes at z 17: each two codes off, one above and one below
    off = dataclasses.replace(good(), z=17, mc=47, lc=47)
    found = problems("offset_plus_3sigma_ff", off, LEVELS_Z17)
    assert any("mc = 47, ideal 49 at z 17" in p for p in found), found
    assert any("lc = 47, ideal 45 at z 17" in p for p in found), found


def test_level_codes_at_another_z_are_refused():
    at_17 = dataclasses.replace(good(), z=17, mc=49, lc=45)
    with pytest.raises(ValueError):
        cases.check(BY_NAME["cold_tt"], at_17, IDEAL, MAX_CYCLES, IDEAL)      # levels at z 16
    with pytest.raises(ValueError):
        cases.check(BY_NAME["cold_tt"], at_17, IDEAL, MAX_CYCLES)             # none given


@pytest.mark.parametrize("change,text", [
    (dict(mc=49), "mc = 49, ideal 47"),                 # two codes above
    (dict(z=14), "z = 14, ideal 16"),                   # two codes below
    (dict(tc=0), "tc = 0"),
    (dict(flags=("to_ltrim",)), "flags"),
    (dict(reached_data=False, state="safe"), "data not reached"),
    (dict(cycles=3300, train_us=20.625), "train_us"),
    (dict(comparisons=46), "46 comparisons"),
])
def test_cold_training_slips_are_reported(change, text):
    found = problems("cold_tt", dataclasses.replace(good(), **change))
    assert any(text in p for p in found), found


def test_comparison_with_a_tap_code_or_wrong_select_is_reported():
    bad = list(trace())
    bad[3] = dataclasses.replace(bad[3], codes=Codes(16, 32, 32, 4, 1, 0, 0))
    bad[20] = dataclasses.replace(bad[20], codes=Codes(16, 47, 47, 0, 4, 0, 2))     # level 2
    bad[30] = dataclasses.replace(bad[30], codes=Codes(16, 47, 47, 0, 3, 0, 0))     # sel 3 at 0
    found = problems("cold_tt", dataclasses.replace(good(), trace=tuple(bad)))
    assert any("tap code 4" in p for p in found)
    assert any("sel 4 at level 2" in p for p in found)
    assert any("sel 3 at level 0" in p for p in found)


def test_warm_wake_checks_codes_comparisons_and_time():
    woke = dataclasses.replace(good(), sleep_codes={"z": 16, "mc": 48, "lc": 46, "tc": 10},
                               wake_cycles=30, wake_comparisons=0, slept=True)
    assert problems("warm_wake", woke) == []
    assert problems("warm_wake", dataclasses.replace(woke, slept=False))
    assert problems("warm_wake", dataclasses.replace(woke, wake_comparisons=42))
    assert problems("warm_wake", dataclasses.replace(woke, wake_cycles=45))
    assert problems("warm_wake", dataclasses.replace(woke, sleep_codes={"z": 16, "mc": 47, "lc": 46, "tc": 10}))


def transitions(step, entry, length):
    """Made-up state changes of a run from reset to a stop in step after length cycles."""
    head = ((3, "bias"), (68, "zcal"))
    if step == "ltrim":
        head += ((entry, "ltrim"),)
    else:
        assert (step, entry) == ("zcal", 68)
    return head + ((entry + length, "safe"),)


def stopped(flags, max_cycles=MAX_CYCLES, **change):
    base = dict(reached_data=False, state="safe", flags=flags, lc=plant.LEVEL_CODE_MAX,
                tc=0, cycles=169, train_us=max_cycles / CLK_HZ * 1e6,
                trace=trace()[:10], comparisons=34, status=0x08, planes_idle=True, sleep=0,
                cold_reached_data=False, transitions=transitions("zcal", 68, 101))
    base.update(change)
    return dataclasses.replace(good(), **base)


LONG = cases.LONG_MAX_CYCLES


def tail(flags=("to_ltrim", "reach_lc"), **change):
    """lsb_tail's result: the trim ran to TO_LTRIM (8192) with the lc pair again and again."""
    base = dict(cycles=8850, comparisons=238, trace=trace(),
                transitions=transitions("ltrim", 657, 8193))
    base.update(change)
    return stopped(flags, LONG, **base)


def lproblems(name, result):
    return cases.check(BY_NAME[name], result, IDEAL, LONG)


def test_unreachable_case_needs_to_ltrim_reach_lc_and_safe_state():
    assert BY_NAME["lsb_tail"].max_cycles == LONG
    assert lproblems("lsb_tail", tail()) == []
    assert lproblems("lsb_tail", tail(()))                          # no flag
    assert lproblems("lsb_tail", tail(("reach_lc",)))               # not the time-out's
    assert lproblems("lsb_tail", tail(("to_ltrim",)))               # no cause beside it
    assert lproblems("lsb_tail", tail(("to_ltrim", "reach_mc")))    # the wrong cause
    assert lproblems("lsb_tail", good())                            # trained anyway


@pytest.mark.parametrize("change,text", [
    (dict(status=0x05), "STATUS"),                      # the register shows data
    (dict(status=0x18), "STATUS"),                      # safe, but trained set
    (dict(status=None), "STATUS"),                      # not read
    (dict(planes_idle=False), "plane streams"),
    (dict(sleep=1), "sleep = 1"),
    (dict(tc=10), "tc = 10"),
    (dict(comparisons=34), "34 comparisons"),           # one lc pair only: not run again
    (dict(lc=plant.LEVEL_CODE_MAX - 1), f"lc = {plant.LEVEL_CODE_MAX - 1}"),   # under the ceiling
    # a time-out 512 cycles early: still after 8192 cycles from the release, not from the entry
    (dict(cycles=8338, transitions=transitions("ltrim", 657, 7681)), "ltrim lasted 7681"),
    (dict(transitions=transitions("ltrim", 657, 8194)), "ltrim lasted 8194"),   # one late
    (dict(transitions=()), "ltrim lasted None"),                    # no record of the steps
    (dict(cycles=LONG, state="ltrim"), "the budget of 12000 cycles ran out"),   # no stop
])
def test_unreachable_case_slips_are_reported(change, text):
    found = lproblems("lsb_tail", dataclasses.replace(tail(), **change))
    assert any(text in p for p in found), found


def test_timeout_case_needs_to_zcal_only():
    assert problems("zcal_timeout", stopped(("to_zcal",))) == []
    assert problems("zcal_timeout", stopped(("to_zcal", "to_ltrim")))
    assert problems("zcal_timeout", good())
    # TO_ZCAL 100: zcal lasts 101 cycles; 100 or 102 is reported
    for n in (100, 102):
        found = problems("zcal_timeout", stopped(("to_zcal",), transitions=transitions("zcal", 68, n)))
        assert any(f"zcal lasted {n} cycles" in p for p in found), found


def test_step_cycles_reads_the_last_entry_and_the_next_state():
    r = dataclasses.replace(good(), transitions=((3, "bias"), (68, "zcal"), (600, "ltrim"),
                                                 (2000, "tap"), (2001, "data"), (2100, "sleep"),
                                                 (2130, "wake"), (2159, "data"), (2300, "sleep"),
                                                 (2330, "wake"), (2341, "safe")))
    assert cases.step_cycles(r, "wake") == 11          # the last wake, not the first
    assert cases.step_cycles(r, "zcal") is None         # left for ltrim, not safe
    assert cases.step_cycles(r, "zcal", "ltrim") == 532
    assert cases.step_cycles(r, "bias") is None
    assert cases.step_cycles(dataclasses.replace(r, transitions=()), "wake") is None


def test_stop_by_the_budget_is_not_a_stop_by_the_sequencer():
    found = problems("zcal_timeout", stopped(("to_zcal",), cycles=MAX_CYCLES))
    assert any("ran out" in p for p in found), found
    assert not any("ran out" in p for p in problems("zcal_timeout",
                                                      stopped(("to_zcal",), cycles=MAX_CYCLES - 1)))


def test_train_us_is_the_budget_unless_the_cold_training_reached_data():
    from tl.train import result_from_json
    data = {"z": 16, "mc": 40, "lc": 40, "tc": 10, "cycles": 2523, "reached_data": True,
            "cold_reached_data": True, "flags": [], "state": "data", "comparisons": 42,
            "trace": [], "sleep_codes": None, "wake_cycles": None, "wake_comparisons": None,
            "prbs_errors": None, "slept": None, "status": 0x15, "planes_idle": False, "sleep": 0,
            "register_reads": [], "data_words": None, "stream_words": None, "status_loop": None,
            "torn_lo": None, "torn_hi": None, "restart": None, "safe_sleep": None,
            "planes": None, "transitions": [[3, "bias"]]}
    assert result_from_json(data, 8000).train_us == pytest.approx(2523 / 160.0)
    stopped_run = dict(data, reached_data=False, cold_reached_data=False, cycles=169)
    assert result_from_json(stopped_run, 8000).train_us == pytest.approx(50.0)   # the budget
    assert result_from_json(stopped_run, 12000).train_us == pytest.approx(75.0)
    # a wake that stops in safe after a cold training that reached data: the cold time
    woke = dict(data, reached_data=False)
    assert result_from_json(woke, 8000).train_us == pytest.approx(2523 / 160.0)


def woke_planes(n_before=20, n_after=16, guard=1, wake_gap=61, lost=0, asleep_data=0):
    """Made-up (m, l, sleep) record of a sleep and a warm wake: n_before words of PRBS13 from
    0x1FFF, guard idle plane cycles, sleep high (its first asleep_data cycles still carrying
    the next halves), a fall, wake_gap idle plane cycles from the fall, n_after words (the
    stream continued after the halves sent asleep; lost: halves dropped at the wake)."""
    halves = [(p.m, p.l) for p in prbs.planes_from_words(prbs.words(n_before + n_after + 2))]
    rec = [(0, 0, 0)] * 3 + [(m, l, 0) for m, l in halves[:2 * n_before]]
    rec += [(0, 0, 0)] * guard
    rest = halves[2 * n_before:]
    rec += [(m, l, 1) for m, l in rest[:asleep_data]] + [(0, 0, 1)] * 40
    rest = rest[asleep_data + lost:]
    rec += [(0, 0, 0)] * wake_gap + [(m, l, 0) for m, l in rest[:2 * n_after]] + [(0, 0, 0)] * 3
    return tuple(rec)


def test_plane_record_of_a_good_sleep_and_wake_passes():
    assert cases.plane_problems(woke_planes(), 28) == []


@pytest.mark.parametrize("change,text", [
    (dict(asleep_data=3), "3 plane cycles of data with the sleep pin high"),
    (dict(lost=1), "not one PRBS13 stream"),
    (dict(guard=0), "sleep rose 0 clk320 cycles after the last data half"),
    (dict(wake_gap=55), "55 clk320 cycles after sleep fell, expected at least 56"),
    (dict(n_after=11), "after the wake, expected at least 24"),
    (dict(n_before=11), "22 data plane cycles before the sleep"),
])
def test_plane_record_slips_are_reported(change, text):
    found = cases.plane_problems(woke_planes(**change), 28)
    assert any(text in p for p in found), found


def test_plane_record_missing_or_without_one_sleep_is_refused():
    assert cases.plane_problems(None, 28) == ["no plane record"]
    assert cases.plane_problems((), 28) == ["no plane record"]
    never = tuple((m, l, 0) for m, l, _ in woke_planes())
    assert "0 changes" in cases.plane_problems(never, 28)[0]
    twice = woke_planes() + ((0, 0, 1), (0, 0, 0))
    assert "4 changes" in cases.plane_problems(twice, 28)[0]


def wake_stop(**change):
    codes = {"z": 16, "mc": 48, "lc": 46, "tc": 10}
    base = dict(reached_data=False, cold_reached_data=True, state="safe", flags=("to_wake",),
                status=0x08, sleep=0, planes_idle=True, sleep_codes=codes, wake_comparisons=0,
                wake_cycles=12, transitions=((2523, "data"), (2542, "sleep"), (2578, "wake"),
                                             (2589, "safe")))
    base.update(change)
    return dataclasses.replace(good(), **base)


def test_wake_timeout_case_passes_on_an_untrained_stop_with_the_codes_held():
    assert problems("wake_timeout", wake_stop()) == []


@pytest.mark.parametrize("change,text", [
    (dict(status=0x18), "trained 0"),                   # safe, trained still 1 (the bug)
    (dict(flags=()), "flags"),
    (dict(flags=("to_wake", "to_bias")), "flags"),
    (dict(state="data", reached_data=True), "data reached again"),
    (dict(cold_reached_data=False), "cold training"),
    (dict(sleep_codes={"z": 16, "mc": 47, "lc": 46, "tc": 10}), "codes not held"),
    (dict(tc=0, sleep_codes={"z": 16, "mc": 48, "lc": 46, "tc": 0}), "codes not held"),
    (dict(sleep=1), "sleep = 1"),
    (dict(planes_idle=False), "plane streams"),
    (dict(wake_comparisons=3), "3 comparisons"),
    (dict(transitions=((2578, "wake"), (2590, "safe"))), "wake lasted 12"),
])
def test_wake_timeout_case_slips_are_reported(change, text):
    found = problems("wake_timeout", wake_stop(**change))
    assert any(text in p for p in found), found


def zcal_trace(n=35, last_safe=True):
    recs = [TraceRecord(100 + 60 * i, "zcal", Codes(16, 32, 32, 0, 1, (i // 5) % 2, 0), 0, 0)
            for i in range(n)]
    if last_safe:
        recs[-1] = dataclasses.replace(recs[-1], step="safe")
    return tuple(recs)


def zstop(flags, **change):
    base = dict(cycles=2117, comparisons=35, trace=zcal_trace(), lc=33, z=16,
                transitions=transitions("zcal", 68, 2049))
    base.update(change)
    return stopped(flags, **base)


@pytest.mark.parametrize("name", ["stuck_0", "stuck_1", "inconsistent_swap"])
def test_zcal_stop_cases_need_to_zcal_and_swap_z(name):
    assert problems(name, zstop(("to_zcal", "swap_z"))) == []
    assert problems(name, zstop(("to_zcal",)))                      # no cause
    assert problems(name, zstop(("to_zcal", "reach_z")))            # the wrong cause
    assert problems(name, zstop(("swap_z",)))                       # no time-out
    assert problems(name, zstop(("to_zcal", "swap_z"), cycles=900,        # before TO_ZCAL
                                transitions=transitions("zcal", 68, 832)))
    # 60 cycles early: after TO_ZCAL from the release (2057), not from zcal's entry
    early = problems(name, zstop(("to_zcal", "swap_z"), cycles=2057,
                                 transitions=transitions("zcal", 68, 1989)))
    assert any("zcal lasted 1989" in p for p in early), early
    assert problems(name, zstop(("to_zcal", "swap_z"), sleep=1))
    assert problems(name, zstop(("to_zcal", "swap_z"), status=0x18))   # trained
    assert problems(name, zstop(("to_zcal", "swap_z"), planes_idle=False))
    assert problems(name, good())                                   # trained "successfully"
    bad = list(zcal_trace())
    bad[20] = dataclasses.replace(bad[20], step="ltrim")
    assert problems(name, zstop(("to_zcal", "swap_z"), trace=tuple(bad)))


def test_no_decision_case_needs_no_dec_and_one_comparison():
    one = zstop(("to_zcal", "no_dec"), comparisons=1, trace=zcal_trace(1, last_safe=False))
    assert problems("no_decision", one) == []
    assert problems("no_decision", dataclasses.replace(one, flags=("to_zcal",)))
    assert problems("no_decision", dataclasses.replace(one, flags=("to_zcal", "swap_z")))
    assert problems("no_decision", dataclasses.replace(one, comparisons=2))


def test_sleep_in_safe_case_needs_sleep_high_then_low():
    ok = zstop(("to_zcal", "swap_z"),
               safe_sleep={"asleep": True, "awake_after": True, "state": "safe"})
    assert problems("sleep_in_safe", ok) == []
    for change in ({"asleep": False}, {"awake_after": False}, {"state": "sleep"}):
        r = dataclasses.replace(ok, safe_sleep={**ok.safe_sleep, **change})
        assert problems("sleep_in_safe", r), change
    assert problems("sleep_in_safe", dataclasses.replace(ok, safe_sleep=None))


def test_wake_stream_case_needs_one_stream_across_the_wake():
    words = (0,) + tuple(prbs.words(40))
    ok = dataclasses.replace(good(), stream_words=words, wake_comparisons=0)
    assert problems("wake_stream", ok) == []
    lost = words[:17] + words[18:]                                  # a word lost at the wake
    assert problems("wake_stream", dataclasses.replace(ok, stream_words=lost))
    zeros = words[:17] + (0, 0) + words[17:]                        # zero words at the wake
    assert problems("wake_stream", dataclasses.replace(ok, stream_words=zeros))
    again = words[:17] + (0,) + tuple(prbs.words(23))               # started from the seed
    assert problems("wake_stream", dataclasses.replace(ok, stream_words=again))
    assert problems("wake_stream", dataclasses.replace(ok, stream_words=None))


def test_dead_link_case_needs_chk_dead():
    ok = dataclasses.replace(good(), prbs_errors=0, status_loop=0x95)
    assert problems("dead_link", ok) == []
    assert problems("dead_link", dataclasses.replace(ok, status_loop=0x35))    # looks clean
    assert problems("dead_link", dataclasses.replace(ok, status_loop=0xD5))    # lock too
    assert problems("dead_link", dataclasses.replace(ok, status_loop=None))


def test_torn_read_case_needs_the_snapshot():
    final = 115 + 128 * 1099                            # 140787: upper half 2
    at_lo = 115 + 128 * 597                             # 76531: upper half 1
    lo = at_lo & 0xFFFF
    ok = dataclasses.replace(good(), prbs_errors=final, torn_lo=lo, torn_hi=1, status_loop=0x95)
    assert problems("torn_read", ok) == []
    assert problems("torn_read", dataclasses.replace(ok, torn_hi=2))        # live: 0x2_xxxx
    assert problems("torn_read", dataclasses.replace(ok, torn_hi=0))        # never loaded
    assert problems("torn_read", dataclasses.replace(ok, torn_lo=lo + 1))   # never a count
    assert problems("torn_read", dataclasses.replace(ok, prbs_errors=final - 128))
    assert problems("torn_read", dataclasses.replace(ok, torn_hi=None))
    # a count from far before the CHK_LO read (9 words behind the earliest allowed)
    early = 115 + 128 * (599 - 17)
    assert problems("torn_read", dataclasses.replace(ok, torn_lo=early & 0xFFFF, torn_hi=1))


def test_torn_read_case_straddles_a_carry_of_the_upper_half():
    at_lo = cases.TORN_FIRST_ERRORS + cases.WORD_ERRORS_ONES * (cases.TORN_LO_WORD - 1)
    final = cases.TORN_FIRST_ERRORS + cases.WORD_ERRORS_ONES * (cases.TORN_WORDS - 1)
    earliest = at_lo - cases.WORD_ERRORS_ONES * cases.TORN_LO_SLACK_WORDS
    assert earliest >> 16 == at_lo >> 16 == 1 and final >> 16 == 2
    from tl import train_cocotb
    assert (train_cocotb.TORN_LO_WORD, train_cocotb.TORN_WORDS) == (cases.TORN_LO_WORD,
                                                                    cases.TORN_WORDS)


def test_restart_alone_case_needs_a_second_training_and_ctrl_kept():
    ok = dataclasses.replace(good(), comparisons=100, restart={
        "left_data": True, "reached_data": True, "comparisons": 50, "ctrl": 0x000D})
    assert problems("restart_alone", ok) == []
    for change in ({"ctrl": 0x0000}, {"comparisons": 0}, {"left_data": False},
                   {"reached_data": False}):
        r = dataclasses.replace(ok, restart={**ok.restart, **change})
        assert problems("restart_alone", r), change


def spaced_trace(gap):
    """trace()'s 50 comparisons, gap cycles apart."""
    return tuple(dataclasses.replace(r, cycle=100 + gap * i) for i, r in enumerate(trace()))


def clamped_waits(**change):
    """A short_waits result: the cold training at the reset waits (comparisons at least 17
    cycles apart), the three registers reading their floors (wait_halve 0 as written)."""
    base = dict(trace=spaced_trace(cases.SHORTEST_COMPARISON),
                register_reads=cases.SHORT_WAITS_READS)
    base.update(change)
    return dataclasses.replace(good(), **base)


def test_short_waits_case_needs_the_flagged_stop():
    """The name is kept; the case now needs the cold training with the waits held at their
    floors: data with the right codes passes; a wrong code, a stop in safe, a wait read back
    below its floor (or wait_halve above its ceiling) or comparisons closer than the reset
    waits give fail it (the shortest at the reset waits: 17 cycles)."""
    case = BY_NAME["short_waits"]
    assert case.register_writes == ((cases.A_WAIT_CODE, 0x0101), (cases.A_WAIT_SENSE, 0x0101),
                                    (cases.A_WAIT_LEVEL, 0x0001))
    assert case.register_reads == (cases.A_WAIT_CODE, cases.A_WAIT_SENSE, cases.A_WAIT_LEVEL)
    # the floors 28, 29, 46, 46, 46; wait_halve 0 kept, below its ceiling 4
    assert cases.SHORT_WAITS_READS == ((0x0B, 0x1D1C), (0x15, 0x2E2E), (0x16, 0x002E))
    assert problems("short_waits", clamped_waits()) == []
    assert problems("short_waits", clamped_waits(z=9))                  # data, a wrong code
    assert problems("short_waits", clamped_waits(mc=44))                # 3 below the ideal 47
    assert problems("short_waits", clamped_waits(flags=("swap_z",)))
    assert problems("short_waits", zstop(("to_zcal", "swap_z"), comparisons=394,
                                         register_reads=cases.SHORT_WAITS_READS))
    for reads in (((0x0B, 0x0101), (0x15, 0x2E2E), (0x16, 0x002E)),   # taken as written
                  ((0x0B, 0x1D1C), (0x15, 0x2E01), (0x16, 0x002E)),   # one field below
                  ((0x0B, 0x1D1C), (0x15, 0x2E2E), (0x16, 0x0001)),   # wait_level below
                  ((0x0B, 0x1D1C), (0x15, 0x2E2E), (0x16, 0x052E)),   # halve above 4
                  ((0x0B, 0x1D1C), (0x15, 0x2E2E)), ()):              # a read missing
        found = problems("short_waits", clamped_waits(register_reads=reads))
        assert any("reads after the writes" in p for p in found), (reads, found)
    # the waits taken short: comparisons 6 cycles apart (1 + 5)
    found = problems("short_waits", clamped_waits(trace=spaced_trace(6)))
    assert any("6 cycles after the one before" in p for p in found), found
    found = problems("short_waits", clamped_waits(trace=spaced_trace(cases.SHORTEST_COMPARISON - 1)))
    assert any("expected at least 17" in p for p in found), found


def looped(**change):
    base = dict(prbs_errors=5, data_words=tuple(prbs.words(cases.LOOPBACK_WORDS)),
                status_loop=0x75)
    base.update(change)
    return dataclasses.replace(good(), **base)


def test_prbs_case_needs_exactly_five_errors():
    assert problems("prbs_loopback", looped()) == []
    for count in (0, 1, 10, None):
        assert problems("prbs_loopback", looped(prbs_errors=count))
    assert problems("prbs_loopback", looped(status_loop=0x35))      # no lock
    assert problems("prbs_loopback", looped(status_loop=0xF5))      # dead


def test_prbs_case_needs_the_reset_state_words_from_word_0():
    words = prbs.words(cases.LOOPBACK_WORDS + 1)
    assert problems("prbs_loopback", looped(data_words=tuple(words[1:])))      # word 0 missed
    assert problems("prbs_loopback", looped(data_words=None))
    other = tuple(prbs.words(cases.LOOPBACK_WORDS, seed=cases.CASE_SEED))
    assert problems("prbs_loopback", looped(data_words=other))


def seeded(**change):
    base = dict(flags=("seed_zero",), prbs_errors=0, status=0x35, status_loop=0x75,
                register_reads=((cases.A_SEED, cases.CASE_SEED), (cases.A_FLAGS, 0x0100)),
                data_words=tuple(prbs.words(cases.LOOPBACK_WORDS, seed=cases.CASE_SEED)))
    base.update(change)
    return dataclasses.replace(good(), **base)


def test_seed_case_passes_on_the_continuation_of_its_seed():
    assert problems("seed_register", seeded()) == []


@pytest.mark.parametrize("change,text", [
    # the generator ignored the register: the reset state's words
    (dict(data_words=tuple(prbs.words(cases.LOOPBACK_WORDS))), "not PRBS13 from 0x1357"),
    # one word off: the continuation from the state after word 0
    (dict(data_words=tuple(prbs.words(cases.LOOPBACK_WORDS + 1, seed=cases.CASE_SEED)[1:])),
     "first difference at word 0"),
    (dict(data_words=tuple(prbs.words(10, seed=cases.CASE_SEED))), "10 words"),
    (dict(data_words=None), "0 words"),
    # the zero write taken (SEED reads 0) or refused silently (no flag)
    (dict(register_reads=((cases.A_SEED, 0), (cases.A_FLAGS, 0x0100))), "reads after the writes"),
    (dict(register_reads=((cases.A_SEED, cases.CASE_SEED), (cases.A_FLAGS, 0))), "reads after"),
    (dict(flags=()), "flags ()"),
    (dict(flags=("seed_zero", "to_tap")), "flags"),
    (dict(prbs_errors=5), "counted 5 errors"),
    (dict(prbs_errors=None), "counted None errors"),
    (dict(status=0x15), "not seeded"),
])
def test_seed_case_slips_are_reported(change, text):
    found = problems("seed_register", seeded(**change))
    assert any(text in p for p in found), found


def test_seed_case_writes_the_seed_then_zero():
    case = BY_NAME["seed_register"]
    assert case.register_writes == ((cases.A_SEED, cases.CASE_SEED), (cases.A_SEED, 0))
    assert cases.CASE_SEED not in (0, prbs.SEED_ALL_ONES)


def test_case_list_covers_the_required_cases():
    kinds = [c.kind for c in cases.CASES]
    assert len(cases.CASES) >= 6
    assert {c.corner for c in cases.CASES if c.kind == "cold"} == {"tt", "ss", "ff", "ss_cold"}
    assert kinds.count("wake") == 1 and kinds.count("unreachable") == 1
    assert {c.offset_sigmas for c in cases.CASES} >= {3.0, -3.0}
    for sign in (3.0, -3.0):                    # the offset cases on every corner's plant
        assert {c.corner for c in cases.CASES if c.offset_sigmas == sign} == set(cases.PARAMETER_FILES)
    for kind in ("stuck", "no_decision", "swap", "safe_sleep", "dead_link", "torn", "restart",
                 "wake_stream", "wake_planes", "wake_timeout"):
        assert kind in kinds, kind
    assert {c.fault for c in cases.CASES if c.kind == "stuck"} == {"stuck0", "stuck1"}
    assert all(Path(p).is_file() for p in cases.PARAMETER_FILES.values())


def test_settle_times_above_the_default_waits_are_reported():
    from tl import plant
    params = plant.load_params(ROOT / "tests/cases/plant_ss.json")
    assert cases.settle_problems(params) == []
    # 320 ns of code settling: 1.5 x 320 = 480 ns is above wait_code (175 ns) and
    # wait_level (287.5 ns)
    slow = dataclasses.replace(params, code_settle_ns=320.0, wake_settle_ns=150.0,
                               cmp_decision_ns=12.5)
    found = cases.settle_problems(slow)
    assert len(found) == 4
    assert any(p.startswith("wait_code") and "code_settle_ns 320" in p for p in found)
    assert any(p.startswith("wait_level") and "code_settle_ns 320" in p for p in found)
    assert any("wake_settle_ns 150" in p for p in found)
    assert any("cmp_decision_ns" in p for p in found)
    # a wait above its settle time but below the margin is reported: 287.5 ns < 1.5 x 200
    tight = dataclasses.replace(params, sense_settle_ns=200.0)
    found = cases.settle_problems(tight)
    assert sorted(p.split()[0] for p in found) == ["wait_level", "wait_sel", "wait_swap"]
