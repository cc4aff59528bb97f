"""The logic bench's cases: tl_top closes its loops around tl.plant (cocotb on Icarus, by
tl.train.train), and each case checks its own expectations.

Parameter files: PARAMETER_FILES below is the one place that names them: the plant files of
the block characterisation, tests/cases/plant_{tt,ss,ff,ss_cold}.json, made by the model
bench's characterisation at each corner (its run folder's plant.json, copied from a named run
by `make plots RUN=...`).

Ideal codes come from the parameter file alone (tl.plant.ideal_codes: the crossing code of
each curve against its target, no offset, no noise, in the order of the trim). A trained code
passes when it is within CODE_TOLERANCE of its ideal: the search settles on the code below
the crossing, the mean of the two swapped searches is rounded up, and the offset is cancelled
to within a code, so the result may sit one code either side.

| case               | file | inputs                                  | expected                                  |
|--------------------|------|-----------------------------------------|-------------------------------------------|
| cold_tt            | tt   | from reset                              | data, no flag, codes within 1, tc = 10    |
| cold_ss            | ss   | from reset                              | likewise                                  |
| cold_ff            | ff   | from reset                              | likewise                                  |
| cold_ss_cold       | ss_cold | from reset                           | likewise                                  |
| offset_plus_3sigma | tt   | offset = file's + 3 sigma               | likewise                                  |
| offset_minus_3sigma| tt   | offset = file's - 3 sigma               | likewise                                  |
| warm_wake          | tt   | train, sleep, wake                      | data again, no comparison after the wake, |
|                    |      |                                         | codes unchanged, sleep high while asleep, |
|                    |      |                                         | back within WAKE_MAX_CYCLES (44)          |
| lsb_tail           | tt   | LSB pair's current x 0.5 (the file's    | stops in safe, flagged reach_lc only, as  |
|                    |      | LSB drop on pad_p scaled)               | below                                     |
| zcal_timeout       | tt   | TO_ZCAL = 100 cycles (zcal takes ~580)  | stops in safe with to_zcal only, no       |
|                    |      |                                         | level comparison made                     |
| short_waits        | tt   | comparison waits 1 cycle (WAIT_CODE,    | data, but some code off by more than 1:   |
|                    |      | WAIT_SENSE, WAIT_LEVEL; below settles)  | the plant's settling makes early          |
|                    |      |                                         | comparisons wrong, as the waits must stop |
| prbs_loopback      | tt   | train, then 40 data words looped back   | as cold_tt, and the checker (CHK_LO, HI)  |
|                    |      | into the checker, bit 70 of word 10     | counts 5: the bit itself and the four     |
|                    |      | flipped                                 | predictions that use it (1, 2, 12 and 13  |
|                    |      |                                         | bits later); the words as sent are PRBS13 |
|                    |      |                                         | from the reset state 0x1FFF (tl.prbs)     |
| seed_register      | tt   | SEED written 0x1357, then 0 (refused);  | as cold_tt but FLAGS = seed_zero alone;   |
|                    |      | SEED and FLAGS read back; train, then   | SEED reads 0x1357 and FLAGS seed_zero;    |
|                    |      | 40 data words looped back, no flip      | the data words are PRBS13 from the state  |
|                    |      |                                         | 0x1357 (tl.prbs), word 0 first; the       |
|                    |      |                                         | checker locks (STATUS chk_seeded) and     |
|                    |      |                                         | counts 0 errors                           |

lsb_tail, exactly what happens: with half the LSB pair's current, level 2 on pad_p cannot
fall to its ladder tap at any lc. The termination calibration and the first mc search run as
usual (10 + 12 comparisons). Both lc searches (swap 0 and 1) then end at the logic's ceiling
LEVEL_CODE_MAX (tl.plant, tl_ltrim), the target not reached there: every trial above the
ceiling is driven and compared at the ceiling, so the comparison count is that of a full
search; tl_ltrim ends the trim there with done and reach_lc, without the third
search (12 more comparisons, 34 in all). tl_seq sets the FLAGS bit reach_lc and goes to its
safe state at once, long before the level trim's time-out (TO_LTRIM, 8192 cycles) would fire:
the to_ltrim flag stays 0. The stop is the specification's "time out and flag it": the step
ends by itself on the flag, and the time-out stays behind it for a step that never ends. The
case checks, through the registers as software would read them: FLAGS = reach_lc alone,
STATUS = state 8 (safe) with trained 0; and on tl_top's ports: lc held at the ceiling, mc at
its first search's result, tc 0 (the tap step not reached), sleep 0 and every plane stream 0 (codes
held, tails on, data path idle: the safe state); 34 comparisons; the stop before TO_LTRIM;
and train_us = the budget (not trained).

Every trained case also checks that tl_regs's default waits are at least WAIT_MARGIN (1.5)
times the parameter file's settle times they cover (wait_code: code_settle_ns, wait_z:
z_settle_ns, wait_sel and wait_swap: sense_settle_ns, wait_level: the longer of code and sense
settling, wait_bias: bias_settle_ns, wait_wake: wake_settle_ns) and cmp_clk's high time above
the decision time, and each comparison's inputs: sel 1 in zcal; sel 3 at static level 1 or
sel 4 at static level 2 in the level trim; tap code 0 throughout; 42 comparisons (5 x 2 for
z, 6 x 2 for mc and for lc, 4 x 2 for the third search, mc in its window). The waits'
figures from the sense path's own benches (sense, sense_follow), which the parameter files do
not carry, are in tl_regs's header.
"""

from dataclasses import dataclass, field
from pathlib import Path

from tl import plant, prbs
from tl.train import CLK_HZ, DEFAULT_MAX_CYCLES, TrainFailure, train

REPO = Path(__file__).resolve().parents[2]

# The one place that names the parameter files.
PARAMETER_FILES = {
    "tt": REPO / "tests/cases/plant_tt.json",
    "ss": REPO / "tests/cases/plant_ss.json",
    "ff": REPO / "tests/cases/plant_ff.json",
    "ss_cold": REPO / "tests/cases/plant_ss_cold.json",
}

CODE_TOLERANCE = 1              # codes either side of the ideal
TAP_CODE_DEFAULT = 10           # TC register's reset value (tl_regs)
TRAIN_US_MAX = 20.0             # cold training budget of the specification (us)
COMPARISONS = 5 * 2 + 6 * 2 * 2 + 4 * 2    # z, mc and lc in full, the mc window
WAKE_MAX_CYCLES = 44            # wait_wake 28 cycles (175 ns) and the bus and state latency
CYCLE_NS = 6.25
# tl_regs reset values (cycles) and tl_cmpctl's high time; tests/test_rtl_regs.py holds them
# to the register map
DEFAULT_WAITS = {"wait_code": 71, "wait_z": 71, "wait_sel": 74, "wait_swap": 74,
                 "wait_level": 74, "wait_halve": 9, "wait_bias": 64, "wait_wake": 28}
CMP_HIGH_CYCLES = 2
LEVEL_LATENCY_CYCLES = 2        # tl_cmpctl: cycles from the trim's level to the plane streams
WAIT_MARGIN = 1.5               # each default wait is at least this times its settle time
# the parameter file's settle times each wait must cover (the longest of them)
WAIT_SETTLES = {"wait_code": ("code_settle_ns",), "wait_z": ("z_settle_ns",),
                "wait_sel": ("sense_settle_ns",), "wait_swap": ("sense_settle_ns",),
                "wait_level": ("code_settle_ns", "sense_settle_ns"),
                "wait_bias": ("bias_settle_ns",), "wait_wake": ("wake_settle_ns",)}
A_WAIT_CODE = 0x0B
A_WAIT_SENSE = 0x15
A_WAIT_LEVEL = 0x16
TO_LTRIM_DEFAULT = 0x2000       # tl_regs TO_LTRIM reset value (cycles)
STATUS_SAFE_UNTRAINED = 0x08    # STATUS 3:0 state 8 (safe), 4 trained 0
UNREACHABLE_COMPARISONS = 5 * 2 + 6 * 2 * 2     # zcal, mc, then the lc pair that stops it
A_TO_ZCAL = 0x0F
LSB_TAIL_SCALE = 0.5
LOOPBACK_WORDS = 40
LOOPBACK_FLIP = (10, 70)        # (word, bit) inverted in the loop-back
FLIP_ERRORS = 5                 # x^13 + x^12 + x^2 + x + 1 has five terms
A_FLAGS = 0x02
A_SEED = 0x17
CASE_SEED = 0x1357              # a non-zero generator state other than the reset value 0x1FFF
SEED_ZERO_FLAG = 0x0100         # FLAGS bit 8: a zero write to SEED refused
STATUS_CHK_SEEDED = 0x20        # STATUS bit 5


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    kind: str                   # cold, wake, unreachable, timeout, short_waits, prbs
    offset_sigmas: float = 0.0
    lsb_scale: float = 1.0
    register_writes: tuple = field(default_factory=tuple)
    register_reads: tuple = field(default_factory=tuple)


CASES = (
    Case("cold_tt", "tt", "cold"),
    Case("cold_ss", "ss", "cold"),
    Case("cold_ff", "ff", "cold"),
    Case("cold_ss_cold", "ss_cold", "cold"),
    Case("offset_plus_3sigma", "tt", "cold", offset_sigmas=3.0),
    Case("offset_minus_3sigma", "tt", "cold", offset_sigmas=-3.0),
    Case("warm_wake", "tt", "wake"),
    Case("lsb_tail", "tt", "unreachable", lsb_scale=LSB_TAIL_SCALE),
    Case("zcal_timeout", "tt", "timeout", register_writes=((A_TO_ZCAL, 100),)),
    Case("short_waits", "tt", "short_waits",
         register_writes=((A_WAIT_CODE, 0x0101), (A_WAIT_SENSE, 0x0101), (A_WAIT_LEVEL, 0x0001))),
    Case("prbs_loopback", "tt", "prbs"),
    Case("seed_register", "tt", "seed",
         register_writes=((A_SEED, CASE_SEED), (A_SEED, 0)), register_reads=(A_SEED, A_FLAGS)),
)


@dataclass(frozen=True)
class Outcome:
    case: Case
    passed: bool
    problems: tuple
    result: object              # TrainResult, or None when the run failed
    ideal: object               # plant.IdealCodes


def check_trace(result):
    """Problems with the comparisons' inputs of a finished training."""
    problems = []
    if result.comparisons != COMPARISONS:
        problems.append(f"{result.comparisons} comparisons, expected {COMPARISONS}")
    for r in result.trace:
        c = r.codes
        if c.tc != 0:
            problems.append(f"cycle {r.cycle}: comparison with tap code {c.tc}")
        if r.step == "zcal" and c.sel != 1:
            problems.append(f"cycle {r.cycle}: zcal with sel {c.sel}")
        if r.step == "ltrim" and (c.sel, c.level) not in ((3, 1), (4, 2)):
            problems.append(f"cycle {r.cycle}: level trim with sel {c.sel} at level {c.level}")
        if r.step not in ("zcal", "ltrim"):
            problems.append(f"cycle {r.cycle}: comparison in step {r.step}")
    return problems[:5]


def settle_problems(params):
    """Default waits that are not WAIT_MARGIN times the settle times of a parameter file."""
    problems = []
    for wait, keys in WAIT_SETTLES.items():
        wait_ns = DEFAULT_WAITS[wait] * CYCLE_NS
        key = max(keys, key=lambda k: getattr(params, k))
        settle_ns = getattr(params, key)
        if not wait_ns >= WAIT_MARGIN * settle_ns:
            problems.append(f"{wait} {wait_ns:g} ns below {WAIT_MARGIN:g} x {key} "
                            f"{settle_ns:g} ns")
    if not CMP_HIGH_CYCLES * CYCLE_NS > params.cmp_decision_ns:
        problems.append(f"cmp_clk high {CMP_HIGH_CYCLES * CYCLE_NS:g} ns not above "
                        f"cmp_decision_ns {params.cmp_decision_ns:g} ns")
    return problems


def code_errors(result, ideal):
    """(name, found, ideal) of each code beyond CODE_TOLERANCE."""
    return [(n, getattr(result, n), getattr(ideal, n)) for n in ("z", "mc", "lc")
            if abs(getattr(result, n) - getattr(ideal, n)) > CODE_TOLERANCE]


def check(case, result, ideal, max_cycles):
    """Problems of a case's result against its expectations (empty: passed)."""
    problems = []
    budget_us = max_cycles / CLK_HZ * 1e6

    def expect(condition, text):
        if not condition:
            problems.append(text)

    if case.kind in ("cold", "wake", "prbs", "seed"):
        expect(result.reached_data, f"data not reached (state {result.state})")
        want_flags = ("seed_zero",) if case.kind == "seed" else ()
        expect(result.flags == want_flags, f"flags {result.flags}, expected {want_flags}")
        for name, found, want in code_errors(result, ideal):
            problems.append(f"{name} = {found}, ideal {want} (tolerance {CODE_TOLERANCE})")
        expect(result.tc == TAP_CODE_DEFAULT, f"tc = {result.tc}, expected {TAP_CODE_DEFAULT}")
        expect(result.train_us < TRAIN_US_MAX, f"train_us = {result.train_us:.2f} us")
        problems += check_trace(result)
    if case.kind == "wake":
        codes_now = {"z": result.z, "mc": result.mc, "lc": result.lc, "tc": result.tc}
        expect(result.sleep_codes == codes_now,
               f"codes changed across sleep: {result.sleep_codes} then {codes_now}")
        expect(result.slept is True, "sleep output not high (or state not sleep) while asleep")
        expect(result.wake_comparisons == 0, f"{result.wake_comparisons} comparisons after the wake")
        expect(result.wake_cycles is not None and result.wake_cycles <= WAKE_MAX_CYCLES,
               f"wake took {result.wake_cycles} cycles (at most {WAKE_MAX_CYCLES})")
    if case.kind == "prbs":
        expect(result.prbs_errors == FLIP_ERRORS,
               f"checker counted {result.prbs_errors} errors, expected {FLIP_ERRORS}")
        expect(result.data_words == tuple(prbs.words(LOOPBACK_WORDS)),
               "data words not PRBS13 from the reset state 0x1FFF, word 0 first")
    if case.kind == "seed":
        expect(result.register_reads == ((A_SEED, CASE_SEED), (A_FLAGS, SEED_ZERO_FLAG)),
               f"reads after the writes {result.register_reads}: SEED must keep "
               f"{CASE_SEED:#06x} through the zero write, FLAGS show seed_zero")
        golden = tuple(prbs.words(LOOPBACK_WORDS, seed=CASE_SEED))
        words = result.data_words or ()
        first_bad = next((i for i, (a, b) in enumerate(zip(words, golden)) if a != b), None)
        expect(len(words) == LOOPBACK_WORDS and first_bad is None,
               f"data words not PRBS13 from {CASE_SEED:#06x}: {len(words)} words, "
               f"first difference at word {first_bad}")
        expect(result.prbs_errors == 0, f"checker counted {result.prbs_errors} errors, expected 0")
        expect(result.status is not None and result.status & STATUS_CHK_SEEDED,
               f"STATUS {result.status}: the checker is not seeded")
    if case.kind == "unreachable":
        expect(not result.reached_data, "data reached")
        expect(result.state == "safe", f"state {result.state}, expected safe")
        expect(result.flags == ("reach_lc",), f"flags {result.flags}, expected reach_lc only")
        expect(result.status is not None and result.status & 0x1F == STATUS_SAFE_UNTRAINED,
               f"STATUS {result.status}, expected state 8 (safe) and trained 0")
        expect(result.lc == plant.LEVEL_CODE_MAX,
               f"lc = {result.lc}, expected {plant.LEVEL_CODE_MAX} (the ceiling, not reached)")
        expect(result.tc == 0, f"tc = {result.tc}, expected 0 (the tap step not reached)")
        expect(result.planes_idle is True, "plane streams not idle in the safe state")
        expect(result.sleep == 0, f"sleep = {result.sleep}, expected 0 (codes held, tails on)")
        expect(result.comparisons == UNREACHABLE_COMPARISONS,
               f"{result.comparisons} comparisons, expected {UNREACHABLE_COMPARISONS} "
               "(zcal, mc, the lc pair, no second mc search)")
        expect(result.cycles < TO_LTRIM_DEFAULT,
               f"stopped at cycle {result.cycles}, not before the level trim's time-out")
        expect(result.train_us == budget_us, f"train_us = {result.train_us}, expected the budget")
    if case.kind == "timeout":
        expect(not result.reached_data, "data reached")
        expect(result.state == "safe", f"state {result.state}, expected safe")
        expect(result.flags == ("to_zcal",), f"flags {result.flags}, expected to_zcal only")
        expect(all(r.step == "zcal" for r in result.trace), "comparisons after the zcal time-out")
        expect(result.train_us == budget_us, f"train_us = {result.train_us}, expected the budget")
    if case.kind == "short_waits":
        expect(result.reached_data, f"data not reached (state {result.state})")
        expect(code_errors(result, ideal) != [],
               "every code within tolerance although the waits are below the settle times")
    return problems


def run_case(case, run_root, max_cycles=DEFAULT_MAX_CYCLES):
    """Outcome of one case, run in run_root/case.name. A training run that fails (TrainFailure)
    is a failed case; a simulator that cannot run raises (SimulationError)."""
    params_path = PARAMETER_FILES[case.corner]
    params = plant.load_params(params_path)
    ideal = plant.ideal_codes(params, lsb_scale=case.lsb_scale)
    offset = params.cmp_offset_v + case.offset_sigmas * params.cmp_offset_sigma_v
    try:
        result = train(params_path, Path(run_root) / case.name, offset_v=offset,
                       lsb_scale=case.lsb_scale, wake=(case.kind == "wake"),
                       max_cycles=max_cycles, register_writes=case.register_writes,
                       register_reads=case.register_reads,
                       prbs_words=LOOPBACK_WORDS if case.kind in ("prbs", "seed") else 0,
                       prbs_flip=LOOPBACK_FLIP if case.kind == "prbs" else None)
    except TrainFailure as err:
        return Outcome(case, False, (f"run failed: {err}",), None, ideal)
    problems = check(case, result, ideal, max_cycles)
    if case.kind in ("cold", "wake", "prbs", "seed"):
        problems += settle_problems(params)
    problems = tuple(problems)
    return Outcome(case, not problems, problems, result, ideal)
