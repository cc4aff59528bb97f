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
to within a code, so the result may sit one code either side. The ideal z is the file's
crossing; the ideal mc and lc are those of the trim at the z that the logic found
(plant.ideal_codes with that z): z moves the pads at every level, so when z sits its one code
from its crossing the codes that put the levels on their targets move with it (at ff, 5.6 mV
at pad_p's level 1 from z 5 to 6, 1.5 codes of mc: the model bench's ff plant file of the
clean-clone CI run of 09ee6f8, read single-ended), and a level trim that ends on the crossing
of the ideal z instead would leave its levels off their targets (docs/failures.md, the level
trim under a 3-sigma offset). The level trim reads the pads' differential pad_p - pad_n against
the ladder's tap-pair targets: mc at level 1, lc at level 0 with mc tracking it (tl_ltrim).

| case               | file | inputs                                  | expected                                  |
|--------------------|------|-----------------------------------------|-------------------------------------------|
| cold_tt            | tt   | from reset                              | data, no flag, codes within 1, tc = 10    |
| cold_ss            | ss   | from reset                              | likewise                                  |
| cold_ff            | ff   | from reset                              | likewise                                  |
| cold_ss_cold       | ss_cold | from reset                           | likewise                                  |
| offset_plus_3sigma | tt   | offset = file's + 3 sigma               | likewise                                  |
| offset_minus_3sigma| tt   | offset = file's - 3 sigma               | likewise                                  |
| offset_{plus,minus}_3sigma_{ss,ff,ss_cold} | each | likewise, on that corner's file (its own sigma) | likewise           |
| warm_wake          | tt   | train, sleep, wake                      | data again, no comparison after the wake, |
|                    |      |                                         | codes unchanged, sleep high while asleep, |
|                    |      |                                         | back within WAKE_MAX_CYCLES (44)          |
| wake_stream        | tt   | train, 16 data cycles, sleep, wake, 16  | the words sent in data are one PRBS13     |
|                    |      | data cycles                             | stream from 0x1FFF across the wake: the   |
|                    |      |                                         | cold entry's one zero word, then words    |
|                    |      |                                         | 0, 1, ... with none lost, repeated or 0   |
| wake_planes        | tt   | train, 16 data cycles, sleep, wake, 16  | at tl_top's pins, every clk320 cycle: no  |
|                    |      | data cycles; m, l and sleep read at the | data on the planes with sleep high; the   |
|                    |      | pins                                    | planes with sleep low one PRBS13 stream   |
|                    |      |                                         | from 0x1FFF across the sleep and the wake;|
|                    |      |                                         | sleep rises at least one clk320 cycle     |
|                    |      |                                         | after the last data half has left the     |
|                    |      |                                         | planes, and falls at least 2 x WAIT_WAKE  |
|                    |      |                                         | clk320 cycles before the first after the  |
|                    |      |                                         | wake                                      |
| wake_timeout       | tt   | TO_WAKE = 10 cycles (below WAIT_WAKE's  | the cold training reaches data; the wake  |
|                    |      | 28): train, sleep, wake                 | stops in safe after TO_WAKE + 1 cycles    |
|                    |      |                                         | with to_wake only, STATUS 0x08 (trained   |
|                    |      |                                         | 0), every code held (tc 10), tails on,    |
|                    |      |                                         | planes idle, no comparison after the wake |
| lsb_tail           | tt   | LSB pair's current x 0.25 (the file's   | the level trim runs to TO_LTRIM (8192,    |
|                    |      | LSB drop on both pads scaled)           | its reset value): safe, flags to_ltrim    |
|                    |      |                                         | and reach_lc only, as below               |
| zcal_timeout       | tt   | TO_ZCAL = 100 cycles (zcal takes ~580)  | stops in safe with to_zcal only, 101      |
|                    |      |                                         | cycles after zcal's entry, no level       |
|                    |      |                                         | comparison made                           |
| stuck_0, stuck_1   | tt   | comparator out_p stuck at 0 (1); it     | zcal's pairs end 31 codes apart (0, 31)   |
|                    |      | still decides (dec)                     | until TO_ZCAL (2048, from zcal's entry):  |
|                    |      |                                         | safe, flags to_zcal and swap_z only,      |
|                    |      |                                         | untrained, tails on, planes idle, tc 0,   |
|                    |      |                                         | no level comparison                       |
| no_decision        | tt   | the comparator never decides (dec low)  | one comparison, held until TO_ZCAL: safe, |
|                    |      |                                         | flags to_zcal and no_dec only             |
| inconsistent_swap  | tt   | offset 45 mV at a - b (beyond tol_z's   | zcal's pairs about 22 codes apart, above  |
|                    |      | 33 mV)                                  | SWAP_TOL's 18, until TO_ZCAL: safe, flags |
|                    |      |                                         | to_zcal and swap_z only                   |
| sleep_in_safe      | tt   | stuck at 0, then CTRL.sleep 1 in safe,  | sleep high in safe, state kept; low again |
|                    |      | then 0                                  | when CTRL.sleep is cleared                |
| short_waits        | tt   | WAIT_CODE 0x0101, WAIT_SENSE 0x0101,    | the waits are floors (tl_regs): WAIT_CODE |
|                    |      | WAIT_LEVEL 0x0001 written (waits of 1   | and WAIT_SENSE read back their reset      |
|                    |      | cycle, no halving; below the settles),  | values 0x1D1C, 0x2E2E, WAIT_LEVEL 0x002E  |
|                    |      | then read back                          | (wait_level's 46; wait_halve 0 as written,|
|                    |      |                                         | below its ceiling 4); the training is the |
|                    |      |                                         | cold one: data, no flag, codes            |
|                    |      |                                         | within 1, tc = 10, its 50 comparisons,    |
|                    |      |                                         | none sooner than SHORTEST_COMPARISON (17) |
|                    |      |                                         | cycles after the one before (a wait taken |
|                    |      |                                         | as written would spoil the trim silently: |
|                    |      |                                         | the swap tolerance does not always catch  |
|                    |      |                                         | the stale reads; docs/failures.md, CLAMP) |
| prbs_loopback      | tt   | train, then 40 data words looped back   | as cold_tt, and the checker (CHK_LO, HI)  |
|                    |      | into the checker, bit 70 of word 10     | counts 5: the bit itself and the four     |
|                    |      | flipped                                 | predictions that use it (1, 2, 12 and 13  |
|                    |      |                                         | bits later); the words as sent are PRBS13 |
|                    |      |                                         | from the reset state 0x1FFF (tl.prbs);    |
|                    |      |                                         | STATUS after it: chk_lock (the last word  |
|                    |      |                                         | clean), not chk_dead                      |
| seed_register      | tt   | SEED written 0x1357, then 0 (refused);  | as cold_tt but FLAGS = seed_zero alone;   |
|                    |      | SEED and FLAGS read back; train, then   | SEED reads 0x1357 and FLAGS seed_zero;    |
|                    |      | 40 data words looped back, no flip      | the data words are PRBS13 from the state  |
|                    |      |                                         | 0x1357 (tl.prbs), word 0 first; the       |
|                    |      |                                         | checker locks (STATUS chk_seeded,         |
|                    |      |                                         | chk_lock, not chk_dead), 0 errors         |
| dead_link          | tt   | train, then 20 all-zero words looped    | the checker counts 0 errors, and STATUS   |
|                    |      | back (a dead link)                      | says so: chk_dead set, chk_lock clear     |
| torn_read          | tt   | train, then 1100 all-one words looped   | CHK_LO read with the count past 2^16      |
|                    |      | back; CHK_LO read after word 600 (count | (upper half 1), CHK_HI after the stream   |
|                    |      | past 2^16), CHK_HI after the stream     | (the count's upper half 2 by then) reads  |
|                    |      | (count past 2^17: the upper half moved  | the upper half at the CHK_LO read (1):    |
|                    |      | on between the two reads)               | the pair is one count, 115 + 128 n, within|
|                    |      |                                         | 8 words of the CHK_LO read; the final     |
|                    |      |                                         | count 115 + 128 x 1099 = 140787           |
| restart_alone      | tt   | train, then CTRL = 0x0010 (restart      | the state leaves data within 8 cycles, a  |
|                    |      | alone)                                  | second training (50 comparisons) to data, |
|                    |      |                                         | CTRL still 0x000D, codes within 1         |

lsb_tail, exactly what happens: with a quarter of the LSB pair's current, level 0's
differential (-k S) cannot reach its target at any lc, even with mc tracking lc at half rate
(on the tt plant file with pad_n taken as pad_p's mirror, provisional until the
characterisation writes pad_n: at lc 63 with mc tracked to 35, 29.6 mV short of it; a scale of 0.5, the
case's value before the differential trim, now reaches it at lc 61, because mc's tracking adds
the MSB pair's half step to S at every lc code: tl.plant.ideal_codes). The termination
calibration and the first mc search run as usual (10 + 12 comparisons). Both lc searches
(swap 0 and 1) then end at the logic's ceiling LEVEL_CODE_MAX (tl.plant, tl_ltrim; 63, the
DAC's full scale), the target not reached there. The pair has not converged (reach_lc), so
tl_ltrim runs the lc search again, and again, until the level trim's time-out TO_LTRIM (8192
cycles at reset) fires: tl_seq sets to_ltrim and, beside it, the cause the trim reported,
reach_lc, and goes to its safe state. The case checks, through the registers as software
would read them: FLAGS = to_ltrim and reach_lc alone, STATUS = state 8 (safe) with trained 0;
and on tl_top's ports: lc held at the ceiling (the last pair's mean), mc at its first
search's result tracked to that lc (tl_ltrim), tc 0 (the tap step not reached), sleep 0 and every plane stream 0 (codes
held, tails on, data path idle: the safe state); more comparisons than the 34 of one lc
pair (the search ran again); the stop TO_LTRIM + 1 cycles after the level trim's own entry
(tl_seq checks the count on the edge after it reaches the time-out: TIMEOUT_EXIT_CYCLES),
neither earlier nor later; and the stop made by the sequencer before the budget ran out
(cycles below max_cycles: a run that merely ran out of budget is not this case). The run
reports train_us = the budget (not trained): that is tl.train's rule for a run that did not
reach data (tests/test_logic_cases.py holds it), not a finding of the case. The budget of the
cases that run to a level-trim time-out is LONG_MAX_CYCLES.

Listed misses (cases that fail and stay in): none. offset_plus_3sigma (tt) and restart_alone
(tt), listed while the level trim had three searches (docs/failures.md, "LOGIC: the level codes
one search-1 code away"), pass with its fourth search (lc's window at level 0 again, mc tracking
from the third search's result), on provisional plant files (pad_n taken as pad_p's mirror
until the characterisation writes it).

Step lengths are read from the sequencer's state changes (TrainResult.transitions): a step
lasts from its entry to the next state's, so that a time-out that fires early by fewer cycles
than the steps before it took is still caught (counted from the reset's release, the level
trim's time-out could fire about 650 cycles early and pass).

wake_planes: the planes and the sleep pin are read at tl_top's ports at the falling clk320
edge of every clk320 cycle, from the cold training's data state to 16 cycles after the wake;
a plane cycle carries data when either plane is not 0 (a half word of PRBS13 is never all 0:
it has no run of more than 12 zeros; the cold entry's zero word and the idle words are 0).
"""

from dataclasses import dataclass, field
from pathlib import Path

from tl import plant, prbs
from tl.train import DEFAULT_MAX_CYCLES, TrainFailure, train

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
COMPARISONS = 5 * 2 + 6 * 2 * 2 + 4 * 2 * 2    # z, mc and lc in full, the mc and lc windows
WAKE_MAX_CYCLES = 44            # wait_wake 28 cycles (175 ns) and the bus and state latency
CYCLE_NS = 6.25
# tl_regs reset values (cycles) and tl_cmpctl's high time; tests/test_rtl_regs.py holds them
# to the register map
DEFAULT_WAITS = {"wait_code": 28, "wait_z": 29, "wait_sel": 46, "wait_swap": 46,
                 "wait_level": 46, "wait_halve": 4, "wait_bias": 64, "wait_wake": 28}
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
# short_waits: what it writes, and what the registers must read back (the waits are floors at
# their reset values, wait_halve's reset value 4 a ceiling; tl_regs): every wait at its reset
# value, and wait_halve 0 as written (no halving: the code waits only longer)
SHORT_WAITS_WRITES = ((A_WAIT_CODE, 0x0101), (A_WAIT_SENSE, 0x0101), (A_WAIT_LEVEL, 0x0001))
SHORT_WAITS_READS = ((A_WAIT_CODE, 0x1D1C), (A_WAIT_SENSE, 0x2E2E), (A_WAIT_LEVEL, 0x002E))
SHORTEST_COMPARISON = 17        # cycles: the shortest comparison at the reset waits (a step of
                                # one code, four halvings: 28 - 16 = 12, plus 5; tl_regs)
TO_ZCAL_DEFAULT = 0x0800        # tl_regs TO_ZCAL reset value (cycles)
TO_LTRIM_DEFAULT = 0x2000       # tl_regs TO_LTRIM reset value (cycles)
LONG_MAX_CYCLES = 12000         # budget of the cases that run to TO_LTRIM (entry ~650 + 8192)
STATUS_SAFE_UNTRAINED = 0x08    # STATUS 3:0 state 8 (safe), 4 trained 0
TIMEOUT_EXIT_CYCLES = 1         # tl_seq: a step with time-out T lasts T + 1 cycles (its count
                                # is 0 on the entry edge, checked on the next edge)
A_TO_WAKE = 0x12
WAKE_TIMEOUT_CYCLES = 10        # wake_timeout: TO_WAKE below WAIT_WAKE's 28
SLEEP_GUARD_PLANE_CYCLES = 1    # clk320 cycles with sleep low after the last data half
DATA_PLANES_MIN = 2 * 12        # data plane cycles each side of the sleep: 12 words at least
                                # (16 data cycles are held each side, and the record ends with
                                # the last of them still in the word register and tl_gray)
UNREACHABLE_COMPARISONS = 5 * 2 + 6 * 2 * 2     # zcal, mc, then the first lc pair
A_TO_ZCAL = 0x0F
LSB_TAIL_SCALE = 0.25          # out of reach with mc tracking (0.5 reaches lc 61 at tt)
LOOPBACK_WORDS = 40
LOOPBACK_FLIP = (10, 70)        # (word, bit) inverted in the loop-back
FLIP_ERRORS = 5                 # x^13 + x^12 + x^2 + x + 1 has five terms
DEAD_WORDS = 20                 # all-zero words of the dead link
TORN_LO_WORD = 600              # tl.train_cocotb: all-one words before the CHK_LO read
TORN_WORDS = 1100               # tl.train_cocotb: all-one words in all
TORN_LO_SLACK_WORDS = 8         # the count at the CHK_LO read: at most this many words behind
                                # the words looped back (the checker's latency and the bus)
TORN_FIRST_ERRORS = 115         # the seeding word: bits 13..127 counted, each mispredicted
WORD_ERRORS_ONES = 128          # an all-one word after an all-one history: every bit wrong
A_CTRL_RESET = 0x000D           # CTRL's reset value: run, zcal_en, ltrim_en
A_FLAGS = 0x02
A_SEED = 0x17
CASE_SEED = 0x1357              # a non-zero generator state other than the reset value 0x1FFF
SEED_ZERO_FLAG = 0x0100         # FLAGS bit 8: a zero write to SEED refused
STATUS_CHK_SEEDED = 0x20        # STATUS bit 5
STATUS_CHK_LOCK = 0x40          # STATUS bit 6
STATUS_CHK_DEAD = 0x80          # STATUS bit 7
SWAP_OFFSET_V = 0.045           # inconsistent_swap: beyond tol_z's 33 mV (tl_regs)


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    kind: str                   # cold, wake, wake_stream, wake_planes, wake_timeout,
                                # unreachable, timeout, short_waits, prbs, seed, stuck,
                                # no_decision, swap, safe_sleep, dead_link, torn, restart
    offset_sigmas: float = 0.0
    offset_v: float = None      # absolute offset (V), replacing the file's and the sigmas
    lsb_scale: float = 1.0
    fault: str = None           # comparator fault of the plant (tl.plant.FAULTS)
    max_cycles: int = DEFAULT_MAX_CYCLES
    register_writes: tuple = field(default_factory=tuple)
    register_reads: tuple = field(default_factory=tuple)


def _offset_cases():
    """The +-3 sigma cases on every corner's plant, each with its own file's sigma (the tt
    pair keeps its original names)."""
    out = []
    for corner in PARAMETER_FILES:
        for sign, word in ((3.0, "plus"), (-3.0, "minus")):
            suffix = "" if corner == "tt" else f"_{corner}"
            out.append(Case(f"offset_{word}_3sigma{suffix}", corner, "cold", offset_sigmas=sign))
    return tuple(out)


CASES = (
    Case("cold_tt", "tt", "cold"),
    Case("cold_ss", "ss", "cold"),
    Case("cold_ff", "ff", "cold"),
    Case("cold_ss_cold", "ss_cold", "cold"),
) + _offset_cases() + (
    Case("warm_wake", "tt", "wake"),
    Case("wake_stream", "tt", "wake_stream"),
    Case("wake_planes", "tt", "wake_planes"),
    Case("wake_timeout", "tt", "wake_timeout",
         register_writes=((A_TO_WAKE, WAKE_TIMEOUT_CYCLES),)),
    Case("lsb_tail", "tt", "unreachable", lsb_scale=LSB_TAIL_SCALE, max_cycles=LONG_MAX_CYCLES),
    Case("zcal_timeout", "tt", "timeout", register_writes=((A_TO_ZCAL, 100),)),
    Case("stuck_0", "tt", "stuck", fault="stuck0"),
    Case("stuck_1", "tt", "stuck", fault="stuck1"),
    Case("no_decision", "tt", "no_decision", fault="no_decision"),
    Case("inconsistent_swap", "tt", "swap", offset_v=SWAP_OFFSET_V),
    Case("sleep_in_safe", "tt", "safe_sleep", fault="stuck0"),
    Case("short_waits", "tt", "short_waits", register_writes=SHORT_WAITS_WRITES,
         register_reads=tuple(a for a, _ in SHORT_WAITS_WRITES)),
    Case("prbs_loopback", "tt", "prbs"),
    Case("seed_register", "tt", "seed",
         register_writes=((A_SEED, CASE_SEED), (A_SEED, 0)), register_reads=(A_SEED, A_FLAGS)),
    Case("dead_link", "tt", "dead_link"),
    Case("torn_read", "tt", "torn"),
    Case("restart_alone", "tt", "restart"),
)

# the kinds that train to data first and are judged as a cold training
TRAINED_KINDS = ("cold", "wake", "wake_stream", "wake_planes", "prbs", "seed", "dead_link", "torn",
                 "restart", "short_waits")
WAKE_KINDS = ("wake", "wake_stream", "wake_planes", "wake_timeout")
# the kinds that stop in the safe state on a zcal time-out, and the flags they must show
ZCAL_STOPS = {"stuck": ("to_zcal", "swap_z"), "safe_sleep": ("to_zcal", "swap_z"),
              "no_decision": ("to_zcal", "no_dec"), "swap": ("to_zcal", "swap_z")}


@dataclass(frozen=True)
class Outcome:
    case: Case
    passed: bool
    problems: tuple
    result: object              # TrainResult, or None when the run failed
    ideal: object               # plant.IdealCodes
    levels: object = None       # plant.IdealCodes at the z the logic found (None: no result,
                                # or a kind that does not train to data)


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
        if r.step == "ltrim" and (c.sel, c.level) not in ((3, 1), (2, 0)):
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


def code_errors(result, ideal, levels=None):
    """(name, found, ideal) of each code beyond CODE_TOLERANCE: z against ideal's, mc and lc
    against levels' (the ideal codes at the z that the logic found; None: ideal's, for a
    result whose z is ideal's). ValueError when levels is not at the result's z, or levels
    is None and the result's z is not ideal's."""
    if levels is None:
        if result.z != ideal.z:
            raise ValueError(f"z = {result.z} is not the ideal {ideal.z}: the ideal level codes "
                             f"at z {result.z} are needed")
        levels = ideal
    if levels.z != result.z:
        raise ValueError(f"level codes at z {levels.z} for a result at z {result.z}")
    want = {"z": ideal.z, "mc": levels.mc, "lc": levels.lc}
    return [(n, getattr(result, n), want[n]) for n in ("z", "mc", "lc")
            if abs(getattr(result, n) - want[n]) > CODE_TOLERANCE]


def only_in(trace, steps):
    """Every comparison of trace made in one of steps, except that the last may carry "safe":
    a comparison clocked on the edge where the time-out fires, ended by the loop's abort on
    the next (tl_cmpctl)."""
    records = list(trace)
    if records and records[-1].step == "safe":
        records = records[:-1]
    return all(r.step in steps for r in records)


def step_cycles(result, step, then="safe"):
    """Cycles from the last entry into step to the entry into then that follows it (each as
    first read, TrainResult.transitions); None when step was never entered or was left for
    another state."""
    tr = tuple(result.transitions or ())
    for (c0, s0), (c1, s1) in reversed(tuple(zip(tr, tr[1:]))):
        if s0 == step:
            return c1 - c0 if s1 == then else None
    return None


def step_length_problems(result, step, timeout):
    """A stop in safe exactly timeout + TIMEOUT_EXIT_CYCLES cycles after step's own entry."""
    n = step_cycles(result, step)
    want = timeout + TIMEOUT_EXIT_CYCLES
    if n != want:
        return [f"{step} lasted {n} cycles to the safe state, expected {want} (its time-out "
                f"{timeout}, counted from its own entry)"]
    return []


def plane_problems(planes, wait_wake):
    """Problems of the planes and sleep pin read across a sleep and a warm wake (wake_planes):
    planes is a sequence of (m, l, sleep), one a clk320 cycle."""
    if not planes:
        return ["no plane record"]
    problems = []
    sleep = [s for _, _, s in planes]
    edges = [i for i in range(1, len(sleep)) if sleep[i] != sleep[i - 1]]
    if sleep[0] != 0 or sleep[-1] != 0 or len(edges) != 2:
        return [f"sleep pin {sleep[0]} at the record's start and {sleep[-1]} at its end, "
                f"{len(edges)} changes: expected one sleep (low, high, low)"]
    rise, fall = edges
    data = [i for i, (m, l, _) in enumerate(planes) if m or l]
    asleep = [i for i in data if sleep[i]]
    if asleep:
        problems.append(f"{len(asleep)} plane cycles of data with the sleep pin high (first at "
                        f"plane cycle {asleep[0]}, sleep high from {rise})")
    seen = [(planes[i][0], planes[i][1]) for i in data if not sleep[i]]
    golden = [(p.m, p.l) for p in prbs.planes_from_words(prbs.words(len(seen) // 2 + 1))]
    first_bad = next((n for n, (a, b) in enumerate(zip(seen, golden)) if a != b), None)
    if first_bad is not None:
        problems.append(f"the planes with sleep low are not one PRBS13 stream across the sleep "
                        f"and the wake: first difference at data plane cycle {first_bad} of "
                        f"{len(seen)}")
    before = [i for i in data if i < rise]
    after = [i for i in data if i >= fall]
    if len(before) < DATA_PLANES_MIN or len(after) < DATA_PLANES_MIN:
        problems.append(f"{len(before)} data plane cycles before the sleep and {len(after)} "
                        f"after the wake, expected at least {DATA_PLANES_MIN} each")
    if before and rise - before[-1] - 1 < SLEEP_GUARD_PLANE_CYCLES:
        problems.append(f"sleep rose {rise - before[-1] - 1} clk320 cycles after the last data "
                        f"half left the planes, expected at least {SLEEP_GUARD_PLANE_CYCLES}")
    if after and after[0] - fall < 2 * wait_wake:
        problems.append(f"the first data after the wake {after[0] - fall} clk320 cycles after "
                        f"sleep fell, expected at least {2 * wait_wake} (WAIT_WAKE)")
    return problems


def stopped_problems(result, max_cycles, flags):
    """Problems of a run that must stop in the safe state with exactly flags set, the codes
    held, the tails on and the data path idle, untrained; stopped by the sequencer, before
    the budget of max_cycles ran out."""
    problems = []

    def expect(condition, text):
        if not condition:
            problems.append(text)

    expect(not result.reached_data, "data reached")
    expect(result.state == "safe", f"state {result.state}, expected safe")
    expect(result.flags == flags, f"flags {result.flags}, expected {flags}")
    expect(result.status is not None and result.status & 0x1F == STATUS_SAFE_UNTRAINED,
           f"STATUS {result.status}, expected state 8 (safe) and trained 0")
    expect(result.tc == 0, f"tc = {result.tc}, expected 0 (the tap step not reached)")
    expect(result.planes_idle is True, "plane streams not idle in the safe state")
    expect(result.sleep == 0, f"sleep = {result.sleep}, expected 0 (codes held, tails on)")
    expect(result.cycles < max_cycles,
           f"stopped at cycle {result.cycles}: the budget of {max_cycles} cycles ran out, the "
           f"sequencer did not stop")
    return problems


def check(case, result, ideal, max_cycles, levels=None):
    """Problems of a case's result against its expectations (empty: passed). levels: the
    ideal codes at the z that the logic found (code_errors)."""
    problems = []

    def expect(condition, text):
        if not condition:
            problems.append(text)

    if case.kind in TRAINED_KINDS:
        expect(result.reached_data, f"data not reached (state {result.state})")
        want_flags = ("seed_zero",) if case.kind == "seed" else ()
        expect(result.flags == want_flags, f"flags {result.flags}, expected {want_flags}")
        for name, found, want in code_errors(result, ideal, levels):
            at = f" at z {result.z}" if name != "z" and result.z != ideal.z else ""
            problems.append(f"{name} = {found}, ideal {want}{at} (tolerance {CODE_TOLERANCE})")
        expect(result.tc == TAP_CODE_DEFAULT, f"tc = {result.tc}, expected {TAP_CODE_DEFAULT}")
        expect(result.train_us < TRAIN_US_MAX, f"train_us = {result.train_us:.2f} us")
        if case.kind != "restart":
            problems += check_trace(result)
    if case.kind == "wake":
        codes_now = {"z": result.z, "mc": result.mc, "lc": result.lc, "tc": result.tc}
        expect(result.sleep_codes == codes_now,
               f"codes changed across sleep: {result.sleep_codes} then {codes_now}")
        expect(result.slept is True, "sleep output not high (or state not sleep) while asleep")
        expect(result.wake_comparisons == 0, f"{result.wake_comparisons} comparisons after the wake")
        expect(result.wake_cycles is not None and result.wake_cycles <= WAKE_MAX_CYCLES,
               f"wake took {result.wake_cycles} cycles (at most {WAKE_MAX_CYCLES})")
    if case.kind == "wake_planes":
        problems += plane_problems(result.planes, DEFAULT_WAITS["wait_wake"])
        expect(result.wake_comparisons == 0, f"{result.wake_comparisons} comparisons after the wake")
    if case.kind == "wake_timeout":
        codes_now = {"z": result.z, "mc": result.mc, "lc": result.lc, "tc": result.tc}
        expect(result.cold_reached_data is True, "the cold training did not reach data")
        expect(not result.reached_data, "data reached again after the wake")
        expect(result.state == "safe", f"state {result.state}, expected safe")
        expect(result.flags == ("to_wake",), f"flags {result.flags}, expected ('to_wake',)")
        expect(result.status is not None and result.status & 0x1F == STATUS_SAFE_UNTRAINED,
               f"STATUS {result.status}, expected state 8 (safe) and trained 0")
        expect(result.sleep_codes == codes_now and result.tc == TAP_CODE_DEFAULT,
               f"codes not held from the sleep into safe: {result.sleep_codes} then {codes_now}")
        expect(result.sleep == 0, f"sleep = {result.sleep}, expected 0 (codes held, tails on)")
        expect(result.planes_idle is True, "plane streams not idle in the safe state")
        expect(result.wake_comparisons == 0, f"{result.wake_comparisons} comparisons after the wake")
        problems += step_length_problems(result, "wake", WAKE_TIMEOUT_CYCLES)
    if case.kind == "wake_stream":
        words = result.stream_words or ()
        golden = tuple(prbs.words(max(len(words) - 1, 0)))
        first_bad = next((i for i, (a, b) in enumerate(zip(words[1:], golden)) if a != b), None)
        expect(len(words) > 2 * 16 and words[0] == 0 and first_bad is None,
               f"the words sent in data are not one PRBS13 stream across the wake: "
               f"{len(words)} words, first word {words[0] if words else None}, first "
               f"difference at word {first_bad}")
        expect(result.wake_comparisons == 0, f"{result.wake_comparisons} comparisons after the wake")
    if case.kind == "prbs":
        expect(result.prbs_errors == FLIP_ERRORS,
               f"checker counted {result.prbs_errors} errors, expected {FLIP_ERRORS}")
        expect(result.data_words == tuple(prbs.words(LOOPBACK_WORDS)),
               "data words not PRBS13 from the reset state 0x1FFF, word 0 first")
    if case.kind in ("prbs", "seed"):
        st = result.status_loop
        expect(st is not None and st & STATUS_CHK_LOCK and not st & STATUS_CHK_DEAD,
               f"STATUS after the loop-back {st}: expected chk_lock and not chk_dead")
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
    if case.kind == "short_waits":
        expect(tuple(result.register_reads or ()) == SHORT_WAITS_READS,
               f"reads after the writes {result.register_reads}: expected "
               f"{SHORT_WAITS_READS} (the waits' floors; wait_halve 0 below its ceiling)")
        cycles = [r.cycle for r in result.trace]
        gaps = [b - a for a, b in zip(cycles, cycles[1:])]
        expect(bool(gaps) and min(gaps) >= SHORTEST_COMPARISON,
               f"a comparison {min(gaps) if gaps else None} cycles after the one before, "
               f"expected at least {SHORTEST_COMPARISON} (the reset waits)")
    if case.kind == "dead_link":
        st = result.status_loop
        expect(result.prbs_errors == 0,
               f"checker counted {result.prbs_errors} errors on all-zero words, expected 0")
        expect(st is not None and st & STATUS_CHK_DEAD and not st & STATUS_CHK_LOCK,
               f"STATUS after the dead link {st}: expected chk_dead set and chk_lock clear")
    if case.kind == "torn":
        final = TORN_FIRST_ERRORS + WORD_ERRORS_ONES * (TORN_WORDS - 1)
        expect(result.prbs_errors == final,
               f"checker counted {result.prbs_errors} errors, expected {final}")
        lo, hi = result.torn_lo, result.torn_hi
        pair = None if lo is None or hi is None else hi << 16 | lo
        at_lo = TORN_FIRST_ERRORS + WORD_ERRORS_ONES * (TORN_LO_WORD - 1)   # the most it can be
        earliest = at_lo - WORD_ERRORS_ONES * TORN_LO_SLACK_WORDS
        expect(pair is not None and earliest <= pair <= at_lo
               and (pair - TORN_FIRST_ERRORS) % WORD_ERRORS_ONES == 0,
               f"CHK_LO {lo} then CHK_HI {hi} after the stream: {pair}, not a count the "
               f"checker held at the CHK_LO read (115 + 128 n, {earliest} .. {at_lo})")
        # the read must straddle a carry into the upper half, or a CHK_HI that is never
        # loaded (0) or that reads the live count would pass
        expect(at_lo >> 16 >= 1 and final >> 16 > at_lo >> 16,
               f"the case's counts {at_lo} and {final} do not straddle a carry of the upper half")
        st = result.status_loop
        expect(st is not None and st & STATUS_CHK_DEAD, f"STATUS {st}: all-one words not dead")
    if case.kind == "restart":
        r = result.restart or {}
        expect(r.get("left_data") is True, "the restart did not leave data within 8 cycles")
        expect(r.get("reached_data") is True, "no data after the restart")
        expect(r.get("comparisons") == COMPARISONS,
               f"{r.get('comparisons')} comparisons after the restart, expected {COMPARISONS}")
        expect(r.get("ctrl") == A_CTRL_RESET,
               f"CTRL reads {r.get('ctrl')} after the restart, expected {A_CTRL_RESET:#06x}")
    if case.kind == "unreachable":
        problems += stopped_problems(result, max_cycles, ("to_ltrim", "reach_lc"))
        problems += step_length_problems(result, "ltrim", TO_LTRIM_DEFAULT)
        expect(result.lc == plant.LEVEL_CODE_MAX,
               f"lc = {result.lc}, expected {plant.LEVEL_CODE_MAX} (the ceiling, not reached)")
        expect(result.comparisons > UNREACHABLE_COMPARISONS,
               f"{result.comparisons} comparisons, expected more than "
               f"{UNREACHABLE_COMPARISONS} (the lc search run again)")
        expect(only_in(result.trace, ("zcal", "ltrim")), "comparisons outside the loops")
    if case.kind in ZCAL_STOPS:
        problems += stopped_problems(result, max_cycles, ZCAL_STOPS[case.kind])
        problems += step_length_problems(result, "zcal", TO_ZCAL_DEFAULT)
        expect(only_in(result.trace, ("zcal",)), "comparisons outside zcal")
        if case.kind == "no_decision":
            expect(result.comparisons == 1,
                   f"{result.comparisons} comparisons, expected 1 (held, never decided)")
        else:
            expect(result.comparisons > 10,
                   f"{result.comparisons} comparisons, expected more than one zcal pair")
    if case.kind == "safe_sleep":
        r = result.safe_sleep or {}
        expect(r.get("asleep") is True, "sleep not high (or state not safe) with CTRL.sleep in safe")
        expect(r.get("awake_after") is True, "sleep not low again once CTRL.sleep is cleared")
        expect(r.get("state") == "safe", f"state {r.get('state')} after the sleep, expected safe")
    if case.kind == "timeout":
        problems += stopped_problems(result, max_cycles, ("to_zcal",))
        problems += step_length_problems(result, "zcal", dict(case.register_writes)[A_TO_ZCAL])
        expect(only_in(result.trace, ("zcal",)), "comparisons after the zcal time-out")
    return problems


LOOP_SOURCES = {"prbs": "data", "seed": "data", "dead_link": "zeros", "torn": "torn"}
LOOP_WORDS = {"prbs": LOOPBACK_WORDS, "seed": LOOPBACK_WORDS, "dead_link": DEAD_WORDS,
              "torn": TORN_WORDS}


def run_case(case, run_root):
    """Outcome of one case, run in run_root/case.name. A training run that fails (TrainFailure)
    is a failed case; a simulator that cannot run raises (SimulationError)."""
    params_path = PARAMETER_FILES[case.corner]
    params = plant.load_params(params_path)
    ideal = plant.ideal_codes(params, lsb_scale=case.lsb_scale)
    if case.offset_v is not None:
        offset = case.offset_v
    else:
        offset = params.cmp_offset_v + case.offset_sigmas * params.cmp_offset_sigma_v
    try:
        result = train(params_path, Path(run_root) / case.name, offset_v=offset,
                       lsb_scale=case.lsb_scale, wake=case.kind in WAKE_KINDS,
                       max_cycles=case.max_cycles, register_writes=case.register_writes,
                       register_reads=case.register_reads,
                       prbs_words=LOOP_WORDS.get(case.kind, 0),
                       prbs_flip=LOOPBACK_FLIP if case.kind == "prbs" else None,
                       loop_source=LOOP_SOURCES.get(case.kind, "data"), fault=case.fault,
                       restart=case.kind == "restart", safe_sleep=case.kind == "safe_sleep")
    except TrainFailure as err:
        return Outcome(case, False, (f"run failed: {err}",), None, ideal)
    # the level codes are judged only in the kinds that train to data
    levels = (plant.ideal_codes(params, lsb_scale=case.lsb_scale, z=result.z)
              if case.kind in TRAINED_KINDS else None)
    problems = check(case, result, ideal, case.max_cycles, levels)
    if case.kind in TRAINED_KINDS:
        problems += settle_problems(params)
    problems = tuple(problems)
    return Outcome(case, not problems, problems, result, ideal, levels)
