"""The model's stand-in for the analog side of the calibration: comparator decisions from codes.

It reads the block characterisation at one corner from a parameter file (JSON, trimlevel:
architecture, "Calibration and trim") and answers each comparator clock edge with the
decision that tx_cmp would give for the codes, select, swap and static level present.

| quantity                                        | symbol         | name in code / file         | unit |
|-------------------------------------------------|----------------|-----------------------------|------|
| ladder tap k, as tx_sense loads it at sel 2 + k | V_t[k]         | ``ladder_v[k]``             | V    |
| precision resistor node                         | V_ext          | ``ext_v``                   | V    |
| replica node against the termination code z     | V_rep(z)       | ``rep_v[z]``                | V    |
| pad_p at static level L, mc = lc = 32, z = 16   | V_p,ref[L]     | ``pad_p_ref_v[L]``          | V    |
| pad_p against mc (lc = 32, z = 16)              | V_p,mc[L](mc)  | ``pad_p_mc_v[L][mc]``       | V    |
| pad_p against lc (mc = 32, z = 16)              | V_p,lc[L](lc)  | ``pad_p_lc_v[L][lc]``       | V    |
| pad_p against z (mc = lc = 32)                  | V_p,z[L](z)    | ``pad_p_z_v[L][z]``         | V    |
| pad_n (tx_drv's, stage side) likewise           | V_n,...        | ``pad_n_ref_v``, ``pad_n_mc_v``, ``pad_n_lc_v``, ``pad_n_z_v`` | V |
| tap-leg to pad-leg conductance of tx_sense      | g_q / g_h      | ``TAP_LEG_RATIO`` (1/3)     | 1    |
| comparator offset, referred to a - b at swap 0  | V_os           | ``cmp_offset_v``            | V    |
| spread of that offset (one sigma)               | sigma_os       | ``cmp_offset_sigma_v``      | V    |
| comparator input noise, rms                     | sigma_n        | ``cmp_noise_v_rms``         | V    |
| settle of the bias after the first wake-up      | T_bias         | ``bias_settle_ns``          | ns   |
| settle after a change of mc or lc               | T_code         | ``code_settle_ns``          | ns   |
| settle after a change of z                      | T_z            | ``z_settle_ns``             | ns   |
| settle after a change of sel or swap            | T_sense        | ``sense_settle_ns``         | ns   |
| settle of the bias after a later wake-up        | T_wake         | ``wake_settle_ns``          | ns   |
| comparator decision time after its clock rises  | T_dec          | ``cmp_decision_ns``         | ns   |
| LSB pair's current, scaled (case input)         | s              | ``lsb_scale``               | 1    |

The pad_n fields have the pad_p fields' shapes (4; 4 x 64; 4 x 64; 4 x 32) and meaning, for
tx_drv's pad_n on the coil's stage side (drv_n, the node tx_sense reads, as pad_p is drv_p).
The file may carry one more key, ``note`` (a string: how it was made); any other key, a missing
key (a pad_n field as much as a pad_p one), a list of the wrong length or a value that is not a
finite number fails with a message.

**Sense inputs** (select code ``sel``; tx_sense's table). tx_sense sums, on each side, its pad
leg (bus h) and its tap leg (bus q) into its input through conductances 3 : 1 (with the ground
leg, in = 0.3 v(h) + 0.1 v(q)); at sel 2 + k the p side takes pad_p and tap t_(3-k), the n side
pad_n and tap t_k, so in_p - in_n = 0.3 ((V_p - V_n) - (V_t[k] - V_t[3-k]) / 3). The plant
works in the pads' differential, a - b, the gain 0.3 divided out:

    sel = 0:       a = b                              (nothing is decided: offset and noise only)
    sel = 1:       a = V_rep(z),  b = V_ext
    sel = 2 + k:   a = V_p(L) - V_n(L),
                   b = TAP_LEG_RATIO (V_t[k] - V_t[3 - k])    (L: the static level on the planes)

    V_p(L) = V_p,ref[L] + (V_p,mc[L](mc) - V_p,mc[L](32))
                        + (s (V_p,lc[L](lc) - V_p,lc[L](0)) - (V_p,lc[L](32) - V_p,lc[L](0)))
                        + (V_p,z[L](z) - V_p,z[L](16))

and V_n(L) by the same formula from the pad_n fields (the same s on both). b is the target of
level k's differential level: with tx_ladder's taps (drops below top 0.63, 0.45, 0.27, 0.09 of
vcc for t0 .. t3) it is -0.18, -0.06, +0.06, +0.18 of vcc for k = 0 .. 3. ladder_v[3 - k] holds
at sel 2 + k as at sel 2 + (3 - k): either select loads t_k and t_(3-k) through one tap leg each.
Each pad's level is the reference plus the three deviations taken one at a time (the
contract's approximation); each deviation is taken from its own curve's value at the
reference code. The LSB pair's drop on a pad, counted from lc = 0 (no DAC current), is
scaled by s (s = 1: the file as it is; s < 1: a weak LSB tail).

**Decision**: in_p - in_n = (a - b) when swap = 0, (b - a) when swap = 1 (in the pads'
differential, as above), and

    out_p = 1  if  in_p - in_n + V_os + n > 0,  n ~ N(0, sigma_n^2)  (seeded generator)

V_os and sigma_n are referred to a - b, one figure for both selects: an approximation. The
level read's gain (0.3) is the smaller of the two (sel 1's is 0.4), so the comparator's own
offset and noise referred through it is the larger; the file's figures are the level read's.
d = out_p xor swap = 1 when the pads' differential level is above its target: for levels 0
and 1 (negative differential levels, pad_p below pad_n) the level is too small, the code too
low.

**Settling** (simplification): each input is delayed by its settle time, one per cause as the
logic's waits are (tl_cmpctl):

    | what changed                  | settle time                 | the logic's wait     |
    |-------------------------------|-----------------------------|----------------------|
    | mc or lc                      | T_code                      | wait_code            |
    | z                             | T_z                         | wait_z               |
    | sel                           | T_sense                     | wait_sel             |
    | swap                          | T_sense                     | wait_swap            |
    | static level L                | T_level = max(T_code, T_sense) | wait_level        |

A comparison made less than that time after a change decides on the value before that change.
A change of static level moves the pads by a whole level step (about a tenth of a volt) with the
sense path connected, so it must settle through tx_sense as a select change does, besides the
output stage's own settle: T_level is the longer of the two (the file has no figure of its
own for it). The sense path has no intermediate values: before the settle time the old value
holds in full, after it the new one. While sleep is high, and for T_bias after sleep first falls
(T_wake after any later fall), the analog side is off and a = b. The tap code must be 0
during a level comparison (the curves are at tap 0); the plant refuses otherwise.

**Decided** (tx_cmp's dec output): low while the comparator's clock is low (its latch in
reset), high from T_dec after the clock rises until the clock falls:

    dec(t) = 1  if  cmp_clk has been high since t_rise and t >= t_rise + T_dec,  else 0

``decision_ns()`` gives T_dec. A comparator fault, a case input that no parameter file
carries (``fault``): ``"stuck0"`` or ``"stuck1"``, out_p held at 0 or 1 whatever its inputs
(it still decides: dec as above); ``"no_decision"``, the latch never regenerates: dec stays 0
and ``decision_ns()`` is None (out_p is then the last value it held, 0 from reset).

**The trim's order** (tl_ltrim's header; ``ideal_codes``): mc at level 1 (lc 32): m1; lc at
level 0 with mc tracking it, mc = clamp(m1 + floor((lc - 32) / 2), 0, LEVEL_CODE_MAX)
(``tracked_mc``): q2; mc at level 1 again at lc q2: m3; lc at level 0 again with mc tracking it
from m3 at q2, mc = clamp(m3 + floor((lc - 32) / 2) - floor((q2 - 32) / 2)), which is
``tracked_mc`` from m1' = m3 - floor((q2 - 32) / 2): the result lc and its tracked mc.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

Z_CODES = 32                    # 5-bit termination code
DAC_CODES = 64                  # 6-bit MSB and LSB DAC codes
# The logic's ceiling of mc and lc (tl_ltrim and tl_top, parameter LEVEL_CODE_MAX; its reason in
# tl_ltrim's header): the trim searches 0 .. LEVEL_CODE_MAX and no higher code reaches the pins.
# tests/test_plant.py holds the two RTL defaults to this value. 63, the DAC's full scale: the
# output devices that conduct keep their VCE headroom at every code (tl_ltrim's header).
LEVEL_CODE_MAX = 63
LEVELS = 4
Z_REF = 16                      # z of the reference curves
DAC_REF = 32                    # mc, lc of the reference curves
DEFAULT_SEED = 1                # fixed seed of the comparator noise
# tx_sense's tap leg to pad leg conductance, g_b / g_a = 1 / 3 (its header: R_b 30 units, R_a 10
# units): at sel 2 + k the comparator balances when pad_p - pad_n = (t_k - t_(3-k)) / 3
TAP_LEG_RATIO = 1.0 / 3.0
FAULTS = (None, "stuck0", "stuck1", "no_decision")      # comparator faults (case inputs)

# key: shape (None: a scalar)
_SHAPES = {
    "ladder_v": (LEVELS,),
    "ext_v": None,
    "rep_v": (Z_CODES,),
    "pad_p_ref_v": (LEVELS,),
    "pad_p_mc_v": (LEVELS, DAC_CODES),
    "pad_p_lc_v": (LEVELS, DAC_CODES),
    "pad_p_z_v": (LEVELS, Z_CODES),
    "pad_n_ref_v": (LEVELS,),
    "pad_n_mc_v": (LEVELS, DAC_CODES),
    "pad_n_lc_v": (LEVELS, DAC_CODES),
    "pad_n_z_v": (LEVELS, Z_CODES),
    "cmp_offset_v": None,
    "cmp_offset_sigma_v": None,
    "cmp_noise_v_rms": None,
    "bias_settle_ns": None,
    "code_settle_ns": None,
    "z_settle_ns": None,
    "sense_settle_ns": None,
    "wake_settle_ns": None,
    "cmp_decision_ns": None,
}
_NON_NEGATIVE = ("cmp_offset_sigma_v", "cmp_noise_v_rms", "bias_settle_ns", "code_settle_ns",
                 "z_settle_ns", "sense_settle_ns", "wake_settle_ns", "cmp_decision_ns")
FIELDS = tuple(_SHAPES)                  # every field a parameter file must hold
OPTIONAL_KEYS = ("note",)


class PlantError(Exception):
    """A parameter file that cannot be used, or an input the plant does not model."""


@dataclass(frozen=True)
class PlantParams:
    """The parameter file's values (voltages in V, times in ns); see the module table."""
    ladder_v: tuple
    ext_v: float
    rep_v: tuple
    pad_p_ref_v: tuple
    pad_p_mc_v: tuple
    pad_p_lc_v: tuple
    pad_p_z_v: tuple
    pad_n_ref_v: tuple
    pad_n_mc_v: tuple
    pad_n_lc_v: tuple
    pad_n_z_v: tuple
    cmp_offset_v: float
    cmp_offset_sigma_v: float
    cmp_noise_v_rms: float
    bias_settle_ns: float
    code_settle_ns: float
    z_settle_ns: float
    sense_settle_ns: float
    wake_settle_ns: float
    cmp_decision_ns: float
    note: str = ""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise PlantError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _shaped(value, shape, where):
    if not shape:
        return _number(value, where)
    if not isinstance(value, list):
        raise PlantError(f"{where}: expected a list of {shape[0]}, got {type(value).__name__}")
    if len(value) != shape[0]:
        raise PlantError(f"{where}: expected {shape[0]} entries, got {len(value)}")
    return tuple(_shaped(v, shape[1:], f"{where}[{i}]") for i, v in enumerate(value))


def params_from_dict(data, source="parameters"):
    """PlantParams from a decoded parameter file; PlantError names the first fault found."""
    if not isinstance(data, dict):
        raise PlantError(f"{source}: the top level must be an object")
    unknown = sorted(set(data) - set(_SHAPES) - set(OPTIONAL_KEYS))
    if unknown:
        raise PlantError(f"{source}: unknown key(s) {', '.join(unknown)}")
    missing = [k for k in _SHAPES if k not in data]
    if missing:
        raise PlantError(f"{source}: missing key(s) {', '.join(missing)}")
    values = {k: _shaped(data[k], _SHAPES[k] or (), f"{source}: {k}") for k in _SHAPES}
    for k in _NON_NEGATIVE:
        if values[k] < 0:
            raise PlantError(f"{source}: {k} = {values[k]} must not be negative")
    note = data.get("note", "")
    if not isinstance(note, str):
        raise PlantError(f"{source}: note must be a string")
    return PlantParams(**values, note=note)


def load_params(path):
    """PlantParams from a JSON parameter file (strict: see params_from_dict)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise PlantError(f"{path}: cannot read: {err}") from err
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise PlantError(f"{path}: not valid JSON: {err}") from err
    return params_from_dict(data, source=str(path))


# ---------------------------------------------------------------------- static equations

PADS = ("p", "n")


def pad_v(p, level, mc, lc, z, lsb_scale=1.0, pad="p"):
    """V_p(L) (pad "p") or V_n(L) (pad "n") in V: reference plus the deviations of mc, lc
    (scaled by s) and z, from that pad's own curves."""
    if pad not in PADS:
        raise PlantError(f"pad {pad!r} is not one of {PADS}")
    ref, mc_curves, lc_curves, z_curves = (
        (p.pad_p_ref_v, p.pad_p_mc_v, p.pad_p_lc_v, p.pad_p_z_v) if pad == "p" else
        (p.pad_n_ref_v, p.pad_n_mc_v, p.pad_n_lc_v, p.pad_n_z_v))
    lc_curve = lc_curves[level]
    d_mc = mc_curves[level][mc] - mc_curves[level][DAC_REF]
    d_lc = lsb_scale * (lc_curve[lc] - lc_curve[0]) - (lc_curve[DAC_REF] - lc_curve[0])
    d_z = z_curves[level][z] - z_curves[level][Z_REF]
    return ref[level] + d_mc + d_lc + d_z


def pad_diff_v(p, level, mc, lc, z, lsb_scale=1.0):
    """a = V_p(L) - V_n(L) (V): the pads' differential level L at these codes."""
    return (pad_v(p, level, mc, lc, z, lsb_scale, "p")
            - pad_v(p, level, mc, lc, z, lsb_scale, "n"))


def target_v(p, k):
    """b = TAP_LEG_RATIO (V_t[k] - V_t[3 - k]) (V): the target of level k's differential level,
    what sel 2 + k compares the pads' differential with."""
    if not 0 <= k < LEVELS:
        raise PlantError(f"level {k} is not 0 .. {LEVELS - 1}")
    return TAP_LEG_RATIO * (p.ladder_v[k] - p.ladder_v[LEVELS - 1 - k])


def sense_v(p, sel, z, mc, lc, level, lsb_scale=1.0):
    """(a - b) in V for select sel; level is the static level (None: not static)."""
    if sel == 0:
        return 0.0
    if sel == 1:
        return p.rep_v[z] - p.ext_v
    if 2 <= sel <= 5:
        if level is None:
            raise PlantError(f"sel = {sel}: a level comparison without a static level")
        return pad_diff_v(p, level, mc, lc, z, lsb_scale) - target_v(p, sel - 2)
    raise PlantError(f"sel = {sel} is not in tx_sense's table (0..5)")


def crossing_code(values, target, above_means_low):
    """The code where the noiseless decision changes, counted from the bottom of the range.

    For a level trim (above_means_low, the pads' differential above its target = code too low):
    the last code whose value is still above the target (0 when none is). For the termination
    (not above_means_low: rep above ext = code too high): the last code whose value is not
    above the target (0 when none is). A monotonic curve is assumed, as the search assumes it."""
    if above_means_low:
        above = [c for c, v in enumerate(values) if v > target]
        return max(above) if above else 0
    below = [c for c, v in enumerate(values) if not v > target]
    return max(below) if below else 0


def tracked_mc(m1, lc, code_max=LEVEL_CODE_MAX):
    """mc while lc is c in tl_ltrim's second search, and after it: clamp(m1 + floor((c - 32) / 2),
    0, code_max). The MSB DAC's step is twice the LSB's, so mc moving half as fast as lc keeps
    IM - IL, level 1's differential level, where the first search put it."""
    return min(max(m1 + (lc - DAC_REF) // 2, 0), code_max)


@dataclass(frozen=True)
class IdealCodes:
    """Codes the loops should find with no offset and no noise."""
    z: int
    mc: int
    lc: int


def ideal_codes(p, lsb_scale=1.0, code_max=LEVEL_CODE_MAX, z=None):
    """Ideal z, then the level codes in the order of the trim (tl_ltrim): m1, mc at level 1
    (lc 32); q2, lc at level 0 with mc = tracked_mc(m1, lc); m3, mc at level 1 again at lc q2;
    lc at level 0 again with mc = tracked_mc(m1', lc), m1' = m3 - floor((q2 - 32) / 2), and
    that mc. Each search's code is the crossing code of the pads' differential level against
    its target, over the codes the trim searches, 0 .. code_max (the logic's ceiling), so that
    a target not reached at the ceiling gives code_max, as the logic ends there. (The window
    searches are modelled as full ones: a crossing outside a window sends the logic to a full
    search, which finds the same code.)

    z: the termination code that the level trim runs at (None: the ideal z, the crossing of
    rep against ext). The level codes depend on it: z moves both pads at every level, so the
    level codes that put the levels on their targets are those at the z that the slice holds;
    the returned z is that z."""
    if not 0 < code_max < DAC_CODES:
        raise PlantError(f"code_max {code_max} is not a DAC code above 0")
    if z is None:
        z = crossing_code(p.rep_v, p.ext_v, above_means_low=False)
    elif isinstance(z, bool) or not isinstance(z, int) or not 0 <= z < Z_CODES:
        raise PlantError(f"z {z!r} is not a termination code (0 .. {Z_CODES - 1})")
    searched = range(code_max + 1)

    def mc_at(lc):
        return crossing_code([pad_diff_v(p, 1, c, lc, z, lsb_scale) for c in searched],
                             target_v(p, 1), above_means_low=True)

    def lc_tracking(m1):
        return crossing_code([pad_diff_v(p, 0, tracked_mc(m1, c, code_max), c, z, lsb_scale)
                              for c in searched], target_v(p, 0), above_means_low=True)

    m1 = mc_at(DAC_REF)
    lc2 = lc_tracking(m1)
    m3 = mc_at(lc2)
    # the fourth search tracks from m3 at lc2: the second search's tracking from m1' = m3 -
    # floor((lc2 - 32) / 2) (tracked_mc's clamp acts on the sum alone, as tl_ltrim's)
    m1_again = m3 - (lc2 - DAC_REF) // 2
    lc = lc_tracking(m1_again)
    return IdealCodes(z=z, mc=tracked_mc(m1_again, lc, code_max), lc=lc)


# ---------------------------------------------------------------------- the plant in time

class _History:
    """Values of one input with the times (ns) they were set; value_at(t) is the last one set
    at or before t."""

    def __init__(self, value):
        self.times = [-math.inf]
        self.values = [value]

    def set(self, t_ns, value):
        if t_ns < self.times[-1]:
            raise PlantError(f"input set at {t_ns} ns, before its last change at {self.times[-1]} ns")
        if value != self.values[-1]:
            self.times.append(t_ns)
            self.values.append(value)

    def value_at(self, t_ns):
        for t, v in zip(reversed(self.times), reversed(self.values)):
            if t <= t_ns:
                return v
        return self.values[0]

    @property
    def now(self):
        return self.values[-1]


class Plant:
    """The analog side in time: set its inputs as the logic drives them (set_inputs), ask for
    the decision at each rising comparator clock edge (decide).

    params:    PlantParams (load_params)
    offset_v:  comparator offset in V replacing the file's cmp_offset_v (None: the file's)
    lsb_scale: s, the LSB pair's current scaled (1: as in the file)
    seed:      seed of the comparator noise (fixed by default)
    fault:     comparator fault (FAULTS): None, "stuck0", "stuck1", "no_decision"
    """

    # input: the parameter file's settle times that delay it (the longest of them)
    SETTLE_KEYS = {"z": ("z_settle_ns",), "mc": ("code_settle_ns",), "lc": ("code_settle_ns",),
                   "level": ("code_settle_ns", "sense_settle_ns"), "sel": ("sense_settle_ns",),
                   "swap": ("sense_settle_ns",)}

    def __init__(self, params, *, offset_v=None, lsb_scale=1.0, seed=DEFAULT_SEED, fault=None):
        if fault not in FAULTS:
            raise PlantError(f"comparator fault {fault!r} is not one of {FAULTS}")
        self.fault = fault
        self.p = params
        self.offset_v = params.cmp_offset_v if offset_v is None else float(offset_v)
        self.lsb_scale = float(lsb_scale)
        self.rng = np.random.default_rng(seed)
        self.inputs = {"z": _History(Z_REF), "mc": _History(DAC_REF), "lc": _History(DAC_REF),
                       "level": _History(0), "sel": _History(0), "swap": _History(0),
                       "tc": _History(0)}
        self.sleep = _History(1)
        self.wake_count = 0
        self.on_from_ns = math.inf      # analog on (bias settled) from this time, while awake
        self.decisions = 0

    def set_inputs(self, t_ns, **values):
        """Record the inputs at time t_ns (ns): z, mc, lc, tc, sel, swap (ints), level (the
        static level 0..3, or None when the plane streams are not static), sleep (0 or 1)."""
        for name, value in values.items():
            if name == "sleep":
                if value != self.sleep.now:
                    if value == 0:
                        settle = self.p.bias_settle_ns if self.wake_count == 0 else self.p.wake_settle_ns
                        self.on_from_ns = t_ns + settle
                        self.wake_count += 1
                    else:
                        self.on_from_ns = math.inf
                self.sleep.set(t_ns, value)
            elif name in self.inputs:
                self.inputs[name].set(t_ns, value)
            else:
                raise PlantError(f"unknown plant input {name}")

    def settle_ns(self, name):
        """Settle time (ns) of input name: the longest of its SETTLE_KEYS (0 for tc)."""
        return max((getattr(self.p, k) for k in self.SETTLE_KEYS.get(name, ())), default=0.0)

    def settled(self, name, t_ns):
        """Value of input name that a comparison at t_ns sees (ns): the one set at least its
        settle time before."""
        delay = self.settle_ns(name)
        return self.inputs[name].value_at(t_ns - delay)

    def analog_on(self, t_ns):
        """The tails and bias are on and settled at t_ns."""
        return self.sleep.now == 0 and t_ns >= self.on_from_ns

    def diff_v(self, t_ns):
        """in_p - in_n (V) that a comparison at t_ns sees, without offset and noise."""
        if not self.analog_on(t_ns):
            return 0.0
        sel = self.settled("sel", t_ns)
        swap = self.settled("swap", t_ns)
        if 2 <= sel <= 5 and self.inputs["tc"].now != 0:
            raise PlantError(f"level comparison with tap code {self.inputs['tc'].now}: "
                             "the curves are at tap 0")
        a_minus_b = sense_v(self.p, sel, self.settled("z", t_ns), self.settled("mc", t_ns),
                            self.settled("lc", t_ns), self.settled("level", t_ns), self.lsb_scale)
        return -a_minus_b if swap else a_minus_b

    def decide(self, t_ns):
        """out_p of the comparison clocked at t_ns: 1 when in_p - in_n + V_os + n > 0
        (stuck0, stuck1: 0, 1; no_decision: None, out_p keeps its last value)."""
        noise = self.rng.normal(0.0, self.p.cmp_noise_v_rms) if self.p.cmp_noise_v_rms > 0 else 0.0
        self.decisions += 1
        decided = 1 if self.diff_v(t_ns) + self.offset_v + noise > 0 else 0
        if self.fault == "no_decision":
            return None
        if self.fault in ("stuck0", "stuck1"):
            return int(self.fault[-1])
        return decided

    def decision_ns(self):
        """T_dec: from the clock's rising edge to dec high (ns); None when it never decides."""
        return None if self.fault == "no_decision" else self.p.cmp_decision_ns

    def decided(self, t_ns, clk_rise_ns):
        """dec at t_ns for a clock high since clk_rise_ns (None: the clock is low)."""
        delay = self.decision_ns()
        return int(clk_rise_ns is not None and delay is not None and t_ns >= clk_rise_ns + delay)
