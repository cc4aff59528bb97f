"""Device stress from an operating point: the voltages across the slice's kit devices.

Each function takes netlist text and what an ngspice ``op`` wrote (``print all``), or the points
of an ASCII raw file (``read_raw``: a transient's settled end, a sweep's last point), and returns
the figure that its docstring states. Anything missing, unparsed or not finite raises
``StressError``: a device whose voltages cannot be read is never counted as unstressed.

| quantity                                            | symbol             | name in code          | unit |
|-----------------------------------------------------|--------------------|-----------------------|------|
| voltage of net n at the operating point             | V(n)               | ``volts[n]``          | V    |
| an sg13_lv MOS device's terminals                   | d, g, s, b         | ``Device.nets``       | -    |
| voltage between two of its terminals x, y           | V_xy = V(x) - V(y) | ``PairStress.volts``  | V    |
| the device's largest, over its six pairs            | max abs V_xy over gd, gs, ds, db, gb, sb |      | V    |
| the slice's largest (figure lv_max_v)               | max over devices   | ``worst_lv``          | V    |
| an HBT's collector-emitter voltage                  | V_CE = V(c) - V(e) | ``hbt_vce``           | V    |
| an HBT's reverse base-emitter voltage               | V_EB = V(e) - V(b) | ``hbt_veb``           | V    |
| the slice's largest of each (hv_max_v, hbt_vbe_rev_max_v) | max over HBTs | ``worst_hbt``        | V    |

The netlist is read as ngspice expands it: ``.subckt`` definitions (their ports, continuation
lines, parameters aside), X instances, node names in lower case, a node inside an instance path
p named ``p.node`` and a port mapped to its parent's net, ``0`` and ``gnd`` global. An X
instance of a subcircuit that the netlist does not define is a kit device; it must be one that
this module knows (``KIT_DEVICES``), so that a device of another kind is not passed over
unmeasured. A transistor written as a primitive (an M, N, Q or J line) in the project's netlist
is refused for the same reason.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence


class StressError(ValueError):
    """A netlist or an operating point that cannot be read, or a device voltage that is missing."""


LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
HBT = ("npn13g2", "npn13g2l", "npn13g2v")
MOS_TERMINALS = ("d", "g", "s", "b")
HBT_TERMINALS = ("c", "b", "e", "bn")
# The kit's subcircuits this project instantiates, with their terminals in port order (the
# kit's model files: sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib, sg13g2_hbt_mod.lib,
# resistors_mod.lib, capacitors_mod.lib, sg13g2_esd.lib; the inductor2 PCell). Passives are listed so
# that they are known, not measured.
KIT_DEVICES = {
    **{m: MOS_TERMINALS for m in LV_MOS + HV_MOS},
    **{m: HBT_TERMINALS for m in HBT},
    "rppd": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"), "rsil": ("1", "2", "bn"),
    "cap_cmim": ("1", "2"), "cparasitic": ("1", "2"), "rparasitic": ("1", "2"),
    "diodevdd_2kv": ("vdd", "pad", "vss"), "diodevss_2kv": ("vdd", "pad", "vss"),
    # the kit's spiral inductor (tx_coil; its simulation subcircuit is the project's model,
    # models/inductor2.spice, which the bench's netlists reach through signoff's include, not
    # through the texts read here): TopMetal wiring, no oxide to stress
    "inductor2": ("la", "lb", "sub"),
}
GLOBAL_NETS = ("0", "gnd")
LV_PAIRS = (("g", "d"), ("g", "s"), ("d", "s"), ("d", "b"), ("g", "b"), ("s", "b"))


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: tuple[tuple[str, tuple[str, ...], str], ...]   # (name, nets, subcircuit)


@dataclass(frozen=True)
class Netlist:
    subckts: dict                                             # name -> Subckt
    top: tuple[tuple[str, tuple[str, ...], str], ...]         # top-level X instances


@dataclass(frozen=True)
class Device:
    path: str                        # hierarchical instance name (xtx.xlatm.xmt)
    model: str                       # the kit's subcircuit (lower case)
    nets: tuple[tuple[str, str], ...]  # (terminal, hierarchical net), in port order

    def net(self, terminal: str) -> str:
        return dict(self.nets)[terminal]


# ---------------------------------------------------------------- the netlist

_GROUPED = re.compile(r"\{[^}]*\}|'[^']*'")


def logical_lines(text: str) -> list[str]:
    """The text's lines with comments dropped (a line starting with '*', and the rest of a line
    from ' $' or ' ;'), continuation lines ('+') joined to the line before, in lower case."""
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        ln = re.split(r"\s[$;]", " " + ln, maxsplit=1)[0].strip()
        if not ln:
            continue
        if ln.startswith("+"):
            if not out:
                raise StressError(f"a continuation line with no line before it: {raw!r}")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return [ln.lower() for ln in out]


def _tokens(line: str) -> list[str]:
    """The words of an element line, an expression in braces or quotes taken as one."""
    return _GROUPED.sub("expr", line).replace("=", " = ").split()


def _nets_and_model(tokens: list[str]) -> tuple[list[str], str]:
    """An X line's nets and subcircuit: the words before the first 'name = value' parameter
    (or 'params:'), the last of them the subcircuit."""
    words = []
    for i, w in enumerate(tokens[1:], start=1):
        if w == "params:" or (i + 1 < len(tokens) and tokens[i + 1] == "="):
            break
        words.append(w)
    if len(words) < 2:
        raise StressError(f"an X line without nets and subcircuit: {' '.join(tokens)!r}")
    return words[:-1], words[-1]


def parse_netlist(texts: Iterable[str]) -> Netlist:
    """The subcircuits and top-level X instances of the texts, read in order. Element lines
    other than X, M, N, Q, J (resistors, sources, capacitors ...) carry no kit transistor and
    are passed over; dot lines other than .subckt and .ends are passed over, and so is a
    .control ... .endc section (ngspice commands, not elements)."""
    subckts: dict = {}
    top: list = []
    current = None
    for text in texts:
        in_control = False
        for ln in logical_lines(text):
            tok = _tokens(ln)
            head = tok[0]
            if head == ".control":
                in_control = True
                continue
            if in_control:
                in_control = head != ".endc"
                continue
            if head == ".subckt":
                if current is not None:
                    raise StressError(f".subckt {tok[1:2]} inside .subckt {current[0]}")
                if len(tok) < 2:
                    raise StressError(f"a .subckt line without a name: {ln!r}")
                ports = []
                for i, w in enumerate(tok[2:], start=2):
                    if w == "params:" or (i + 1 < len(tok) and tok[i + 1] == "="):
                        break
                    ports.append(w)
                current = (tok[1], tuple(ports), [])
            elif head.startswith(".ends"):
                if current is None:
                    raise StressError(f".ends with no .subckt open: {ln!r}")
                subckts[current[0]] = Subckt(current[0], current[1], tuple(current[2]))
                current = None
            elif head.startswith("."):
                continue
            elif head[0] == "x":
                nets, model = _nets_and_model(tok)
                inst = (head, tuple(nets), model)
                (current[2] if current is not None else top).append(inst)
            elif head[0] in "mnqj":
                raise StressError(f"a transistor written as a primitive, not a kit subcircuit: {ln!r}")
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return Netlist(subckts=subckts, top=tuple(top))


def flatten(netlist: Netlist, top: Sequence[tuple[str, tuple[str, ...], str]] | None = None) -> list[Device]:
    """Every kit device under the top-level instances (default: the netlist's own), with its
    terminals' hierarchical nets. An instance of a subcircuit that is neither defined nor a
    KIT_DEVICES entry, or whose net count is not its port count, raises StressError."""
    out: list[Device] = []

    def walk(inst, path_prefix: str, mapping: dict) -> None:
        name, nets, model = inst
        path = path_prefix + name
        actual = [mapping.get(n, n if n in GLOBAL_NETS else (path_prefix + n)) for n in nets]
        if model in netlist.subckts:
            sub = netlist.subckts[model]
            if len(sub.ports) != len(nets):
                raise StressError(f"{path}: {len(nets)} nets for the {len(sub.ports)} ports of {model}")
            inner = dict(zip(sub.ports, actual))
            for child in sub.instances:
                walk(child, path + ".", inner)
        elif model in KIT_DEVICES:
            terms = KIT_DEVICES[model]
            if len(terms) != len(nets):
                raise StressError(f"{path}: {len(nets)} nets for the {len(terms)} terminals of {model}")
            out.append(Device(path=path, model=model, nets=tuple(zip(terms, actual))))
        else:
            raise StressError(f"{path}: subcircuit {model} is neither in the netlist nor a kit "
                              f"device this measurement knows")

    for inst in (netlist.top if top is None else top):
        walk(inst, "", {})
    return out


# ---------------------------------------------------------------- the operating point

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_OP_LINE = re.compile(r"\s*(\S+)\s*=\s*(" + _NUM + r")\s*")


def read_op_print(text: str) -> dict:
    """Node voltages of ngspice's ``print all`` after ``op``: one 'name = number' a line,
    names in lower case. A line of another form, a value that is not finite, a name given
    twice, or no line at all raises StressError. Branch currents are kept under their names
    (name#branch) and are never a node."""
    volts: dict = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        m = _OP_LINE.fullmatch(ln)
        if m is None:
            raise StressError(f"not a line of an operating point: {ln!r}")
        name, value = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(value):
            raise StressError(f"{name} is not finite: {ln!r}")
        if name in volts:
            raise StressError(f"{name} is given twice")
        volts[name] = value
    if not volts:
        raise StressError("the operating point holds no line")
    return volts


def read_op_file(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path.name}: no operating point")
    return read_op_print(path.read_text(errors="replace"))


def read_raw(text: str) -> tuple[list[str], list[list[float]]]:
    """The points of an ngspice ASCII raw file (``set filetype=ascii``, ``write``): ``No.
    Variables: N``, ``No. Points: P``, ``Variables:`` with N lines ``k name type``, then
    ``Values:`` with P points, each its index and then N values (the first on the index's line).
    Returns (names, points): names in lower case with ``v(...)`` unwrapped (``i(...)`` kept), the
    first the scale (time, or a sweep's variable); points[p][k] the k-th name's value at point p.
    A count, header, index or value that is missing, out of order, unparsed or not finite
    raises StressError."""
    lines = text.splitlines()

    def count(key: str) -> int:
        hits = [ln for ln in lines if ln.startswith(key)]
        if len(hits) != 1:
            raise StressError(f"{len(hits)} lines {key!r} in the raw file, one expected")
        try:
            return int(hits[0].split(":", 1)[1])
        except ValueError:
            raise StressError(f"not a count: {hits[0]!r}") from None

    n_vars, n_points = count("No. Variables:"), count("No. Points:")
    if n_vars < 2 or n_points < 1:
        raise StressError(f"a raw file of {n_vars} variables and {n_points} points")
    try:
        v0, d0 = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise StressError("the raw file has no Variables: or Values: section") from None
    if d0 != v0 + 1 + n_vars:
        raise StressError(f"{d0 - v0 - 1} variable lines, {n_vars} expected")
    names = []
    for ln in lines[v0 + 1:d0]:
        w = ln.split()
        if len(w) != 3 or w[0] != str(len(names)):
            raise StressError(f"not a line of the variables: {ln!r}")
        name = w[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(set(names)) != len(names):
        raise StressError("a variable named twice in the raw file")
    words = " ".join(lines[d0 + 1:]).split()
    if len(words) != n_points * (n_vars + 1):
        raise StressError(f"{len(words)} words of values, {n_points} points of {n_vars} values "
                          f"and an index expected")
    points = []
    for p in range(n_points):
        row = words[p * (n_vars + 1):(p + 1) * (n_vars + 1)]
        if row[0] != str(p):
            raise StressError(f"point {p} is numbered {row[0]!r}")
        try:
            vals = [float(x) for x in row[1:]]
        except ValueError:
            raise StressError(f"not a number at point {p}: {row[1:]!r}"[:200]) from None
        if not all(math.isfinite(v) for v in vals):
            raise StressError(f"a value at point {p} is not finite")
        points.append(vals)
    return names, points


def raw_point(names: Sequence[str], point: Sequence[float]) -> dict:
    """One point of read_raw as {name: value}, the scale (names[0]) left out."""
    return dict(zip(names[1:], point[1:]))


def net_voltage(volts: dict, net: str) -> float:
    """V(net): 0 for a global ground, else the operating point's; a net it does not hold
    raises StressError."""
    if net in GLOBAL_NETS:
        return 0.0
    if net not in volts:
        raise StressError(f"net {net} is not in the operating point")
    return volts[net]


# ---------------------------------------------------------------- the figures

@dataclass(frozen=True)
class PairStress:
    device: str                      # hierarchical instance name
    model: str
    pair: tuple[str, str]            # terminals (x, y)
    volts: float                     # V(x) - V(y) (V), signed
    nets: tuple[str, str]            # the two terminals' nets

    @property
    def magnitude(self) -> float:
        return abs(self.volts)

    def describe(self) -> str:
        x, y = self.pair
        return (f"{self.device} ({self.model}) {x}-{y} {self.volts:+.3f} V "
                f"({x} at {self.nets[0]}, {y} at {self.nets[1]})")


def lv_worst_pair(dev: Device, volts: dict) -> PairStress:
    """The largest abs(V_xy) of an sg13_lv device over its six terminal pairs (the first of
    equal ones in LV_PAIRS' order)."""
    if dev.model not in LV_MOS:
        raise StressError(f"{dev.path}: {dev.model} is not an sg13_lv device")
    best = None
    for x, y in LV_PAIRS:
        nx, ny = dev.net(x), dev.net(y)
        v = net_voltage(volts, nx) - net_voltage(volts, ny)
        if best is None or abs(v) > best.magnitude:
            best = PairStress(dev.path, dev.model, (x, y), v, (nx, ny))
    return best


def lv_stresses(devices: Sequence[Device], volts: dict) -> list[PairStress]:
    """Each sg13_lv device's worst pair, largest first."""
    out = [lv_worst_pair(d, volts) for d in devices if d.model in LV_MOS]
    return sorted(out, key=lambda p: -p.magnitude)


def worst_lv(devices: Sequence[Device], volts: dict) -> PairStress:
    """Figure lv_max_v: the largest abs(V_xy) over every sg13_lv device and pair. No sg13_lv
    device at all raises StressError."""
    s = lv_stresses(devices, volts)
    if not s:
        raise StressError("no sg13_lv device in the netlist")
    return s[0]


def over_limit(devices: Sequence[Device], volts: dict, limit_v: float) -> list[PairStress]:
    """The sg13_lv devices whose worst pair exceeds limit_v (V), largest first."""
    return [p for p in lv_stresses(devices, volts) if p.magnitude > limit_v]


def hbt_vce(dev: Device, volts: dict) -> PairStress:
    return PairStress(dev.path, dev.model, ("c", "e"),
                      net_voltage(volts, dev.net("c")) - net_voltage(volts, dev.net("e")),
                      (dev.net("c"), dev.net("e")))


def hbt_veb(dev: Device, volts: dict) -> PairStress:
    return PairStress(dev.path, dev.model, ("e", "b"),
                      net_voltage(volts, dev.net("e")) - net_voltage(volts, dev.net("b")),
                      (dev.net("e"), dev.net("b")))


@dataclass(frozen=True)
class HbtWorst:
    vce: PairStress                  # the largest V_CE (figure hv_max_v)
    veb: PairStress                  # the largest V_EB, the base-emitter junction's reverse bias


def worst_hbt(devices: Sequence[Device], volts: dict) -> HbtWorst:
    """The HBTs' largest V_CE and largest V_EB (signed: a V_EB below zero means every
    base-emitter junction is forward or zero biased). No HBT raises StressError."""
    hbts = [d for d in devices if d.model in HBT]
    if not hbts:
        raise StressError("no HBT in the netlist")
    vce = max((hbt_vce(d, volts) for d in hbts), key=lambda p: p.volts)
    veb = max((hbt_veb(d, volts) for d in hbts), key=lambda p: p.volts)
    return HbtWorst(vce=vce, veb=veb)
