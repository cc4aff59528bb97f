"""Channel model generator: a 100 ohm differential board trace with one connector.

Reads a parameter file (TOML) and writes an ngspice subcircuit
``.subckt channel in_p in_n out_p out_n`` (reference: ground node 0).

Commands, from the repository root::

    python -m tl.channel channel/params.toml channel/channel.spice          # regenerate
    python -m tl.channel --check channel/params.toml channel/channel.spice  # exit 1 if stale
    python -m tl.channel --coupled channel/params.toml channel/channel_xt.spice          # coupled
    python -m tl.channel --check --coupled channel/params.toml channel/channel_xt.spice  # form

The figure of the channel's SDD21 and 1-UI pulse response, and the ngspice runs that check the
netlist against these equations, are the bench's (benches/channel.py, which runs ngspice)::

    python -m benches.channel --plot docs/channel_loss.png channel/params.toml

Simplification: each side of the differential pair is a single-ended 50 ohm line to ground,
and the two sides are uncoupled. Driven differentially between 50 ohm terminations, two
identical uncoupled 50 ohm lines give SDD21 equal to the single-ended S21 in 50 ohm, so every
S-parameter below is the single-ended S21 of one side and is also the channel's SDD21.

Structure of one side::

    in --[ RLGC loss ladder ]--[ lossless T line ]--[ connector L-C-L ]-- out
          N pi sections, carrying   rest of the trace's   short lumped
          all of R and G and a      delay                 discontinuity
          fraction k of L and C

Equations of the target trace (per unit length; f in Hz, omega = 2 pi f):

=================================  ===================================  =================  ================
quantity                           symbol / equation                    name in code       unit
=================================  ===================================  =================  ================
trace length                       l                                    length_m           m
lossless characteristic impedance  Z0                                   z0_ohm             ohm
effective relative permittivity    er                                   er_eff             1
dielectric loss tangent            tan(delta)                           tan_delta          1
DC resistance                      Rdc                                  rdc_ohm_per_m      ohm/m
skin-effect coefficient            Rs                                   rs_ohm_per_m_rthz  ohm/(m sqrt(Hz))
external inductance                L' = Z0 sqrt(er) / c0                l_h_per_m          H/m
capacitance                        C' = sqrt(er) / (c0 Z0)              c_f_per_m          F/m
trace delay                        T = l sqrt(er) / c0                  delay_s            s
resistance                         R(f) = Rdc + Rs sqrt(f)              (real part of z)   ohm/m
series impedance                   Z'(f) = Rdc + Rs sqrt(f) (1 + j)     z_per_m            ohm/m
                                   + j omega L'
                                   (internal reactance = Rs sqrt(f))
conductance                        G(f) = omega C' tan(delta)           (real part of y)   S/m
shunt admittance                   Y'(f) = G(f) + j omega C'            y_per_m            S/m
propagation constant               gamma = sqrt(Z' Y')                  gamma_per_m        1/m
characteristic impedance           Zc = sqrt(Z' / Y')                   zc_ohm             ohm
line ABCD                          [[cosh gl, Zc sinh gl],              abcd               1, ohm, S
                                   [sinh gl / Zc, cosh gl]]
S21 from ABCD, reference Zref      S21 = 2 / (A + B/Zref + C Zref + D)  s21_from_abcd      1
=================================  ===================================  =================  ================

Equations of the ladder (per unit length before sectioning; section length d = l / N):

================================  =====================================  =======================  =========
skin branch m (R parallel L)      z_m(f) = r_m j w t_m / (1 + j w t_m)   BranchFit.weight,        ohm/m, s
                                                                         BranchFit.tau_s
skin fit                          sum_m z_m(f) ~ Rs sqrt(f) (1 + j)      fit_skin_branches
dielectric branch n (R series C)  y_n(f) = g_n j w t_n / (1 + j w t_n)   BranchFit.weight,        S/m, s
                                                                         BranchFit.tau_s
dielectric fit                    Re sum_n y_n(f) ~ omega C' tan(delta)  fit_dielectric_branches
main inductance                   Lm' = k L' - Im sum_m z_m(fm) / wm     l_main_h_per_m           H/m
main capacitance                  Cm' = k C' - Im sum_n y_n(fm) / wm     c_main_f_per_m           F/m
                                  (fm: match frequency, wm = 2 pi fm;
                                  the ladder's L and C there are k L',
                                  k C', so its impedance there is Z0)
section elements                  R = Rdc d; r_m d with L = r_m d t_m;   ladder_elements          ohm, H, F
                                  Lm' d; Cm' d; 1/(g_n d) with
                                  C = g_n d t_n
ladder phase delay                N Im(acosh(1 + Z Y / 2)) / wm          ladder_phase_delay_s     s
                                  (Bloch phase of N pi sections)
T line delay                      Tt = Im(gamma(fm)) l / wm              t_line_delay_s           s
                                  - ladder phase delay
connector (per section i of n)    L = Zk tk / n, C = tk / (Zk n)         connector_elements       H, F
================================  =====================================  =======================  =========

The ladder carries all of the trace's loss (R, G and the matching internal reactance and
dielectric dispersion) with only a fraction k of its delay, so that a modest number of
sections stays accurate to beyond 10 GHz; the lossless T line carries the remaining delay,
so that the phase at the match frequency is the target's.
To first order in the loss this split leaves gamma * l unchanged (attenuation R/(2 Z0) +
G Z0/2 does not depend on k); the second-order difference is reported as ladder against
target.

The coupled form (``--coupled``, subcircuit ``channel_xt``, table [coupling]): four traces,
each the line above: the victim's pair (vp, vn) and the aggressor's pair (ap, an). Only the
aggressor's p trace and the victim's n trace couple, over the whole trace and through the
connector, with kl = Lm'/L' and kc = Cm'/C' (C' the Maxwell diagonal, kept, so a coupled
trace's capacitance to ground is C' (1 - kc)). The pair is symmetric, so its even mode
(equal voltages) and odd mode (opposite) are exact and independent:

================================  =====================================  ====================  ====
ladder section, mutual            M = kl k L' d on the main inductors,   CoupledElements       H, 1
                                  K = M / (Lm' d)                        .m_ladder_h, k_ladder
ladder section, mutual capacitor  Cmut = kc k C' d (halves at the ends), .c_mut_ladder_f,      F
                                  ground capacitor Cm' d - Cmut          .c_gnd_ladder_f
even / odd ladder section         main L + / - M, main C - / + Cmut      mode_abcd             H, F
even / odd T line                 Z0 sqrt((1 +- kl) / (1 -+ kc)),        .z_even_ohm ...       ohm, s
                                  Tt sqrt((1 +- kl) (1 -+ kc))
connector, coupled                K = kl on each L/2, Cmut = kc C,       .c_mut_conn_f,        F
                                  ground C (1 - kc)                      .c_gnd_conn_f
single-ended S, 50 ohm a port     S(vn, vn) = (S^e + S^o) / 2,           coupled_s             1
                                  S(vn, ap) = (S^e - S^o) / 2
differential S, 100 ohm           SDD_ij = (S_pipj - S_pinj - S_nipj     mixed_mode_sdd        1
                                  + S_ninj) / 2
victim thru, FEXT, NEXT           SDD(vfar, vnear), SDD(vfar, anear),    coupled_transfers     1
                                  SDD(vnear, anear); FEXT = -(S21^e -
                                  S21^o) / 4, NEXT = -(S11^e - S11^o) / 4
================================  =====================================  ====================  ====

In the netlist the modal T lines sit between controlled-source transformations at each end
(V_vn = v_e + v_o, V_ap = v_e - v_o; i_e = (I_vn + I_ap) / 2, i_o = (I_vn - I_ap) / 2), which
is exact for a symmetric pair; the ladder's and connector's coupling are K elements and
mutual capacitors. The mutual capacitor carries no dielectric loss (a simplification: its
loss would be a fraction kc of the trace's). With kl = kc = 0 the victim's pair is the
uncoupled channel and FEXT and NEXT vanish.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

C0_M_PER_S = 299_792_458.0  # speed of light in vacuum (m/s)
REPO_ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------------------


class ParamError(ValueError):
    """A parameter file that is garbled, incomplete or out of range."""


@dataclasses.dataclass(frozen=True)
class TraceParams:
    """Target board trace, one side (single-ended, to ground)."""

    length_mm: float  # trace length (mm)
    z0_ohm: float  # lossless characteristic impedance of one side (ohm)
    er_eff: float  # effective relative permittivity (1)
    tan_delta: float  # dielectric loss tangent (1)
    rdc_ohm_per_m: float  # DC resistance per length (ohm/m)
    rs_ohm_per_m_rthz: float  # skin coefficient: R(f) = Rdc + Rs sqrt(f) (ohm/(m sqrt(Hz)))


@dataclasses.dataclass(frozen=True)
class ConnectorParams:
    """Connector: a short lumped discontinuity of L-C-L sections."""

    z_ohm: float  # impedance of the connector section (ohm)
    delay_ps: float  # delay of the connector (ps)
    sections: int  # number of lumped L-C-L sections (1)


@dataclasses.dataclass(frozen=True)
class LadderParams:
    """How the trace is built as a ladder plus a lossless T line."""

    sections: int  # pi sections in the loss ladder (1)
    delay_fraction: float  # k: fraction of the trace delay carried by the ladder (1)
    skin_branches: int  # parallel R-L branches per section (1)
    dielectric_branches: int  # series R-C shunt branches per section (1)
    fit_fmin_hz: float  # lower edge of the branch fit band (Hz)
    fit_fmax_hz: float  # upper edge of the branch fit band (Hz)
    match_hz: float  # frequency at which the ladder's L and C equal k L' and k C' (Hz)
    t_rel: float  # ngspice T element breakpoint control `rel` (1)


@dataclasses.dataclass(frozen=True)
class CouplingParams:
    """The aggressor pair beside the victim: the aggressor's p trace beside the victim's n trace
    over the trace's whole length and through the connector (the coupled form only)."""

    lm_over_l: float  # inductive coupling Lm' / L' of the two neighbouring traces (1)
    cm_over_c: float  # capacitive coupling Cm' / C' (C': the Maxwell diagonal, kept) (1)


@dataclasses.dataclass(frozen=True)
class ChannelParams:
    trace: TraceParams
    connector: ConnectorParams
    ladder: LadderParams
    coupling: CouplingParams | None = None  # None: the file has no [coupling] table


_SCHEMA = {
    "trace": TraceParams,
    "connector": ConnectorParams,
    "ladder": LadderParams,
}
# Tables that the uncoupled channel does not need; the coupled form requires [coupling].
_OPTIONAL_SCHEMA = {
    "coupling": CouplingParams,
}

# Keys that must be > 0; the rest must be >= 0.
_STRICTLY_POSITIVE = {
    "length_mm", "z0_ohm", "er_eff", "z_ohm", "delay_ps", "sections", "skin_branches",
    "dielectric_branches", "fit_fmin_hz", "fit_fmax_hz", "match_hz", "t_rel",
}


def _check_section(name: str, table: object, cls: type) -> object:
    if not isinstance(table, dict):
        raise ParamError(f"[{name}] must be a table, got {type(table).__name__}")
    fields = {f.name: f.type for f in dataclasses.fields(cls)}
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise ParamError(f"[{name}] unknown key(s): {', '.join(unknown)}")
    missing = sorted(set(fields) - set(table))
    if missing:
        raise ParamError(f"[{name}] missing key(s): {', '.join(missing)}")
    values = {}
    for key, type_name in fields.items():
        value = table[key]
        if type_name == "int":
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParamError(f"[{name}] {key} must be an integer, got {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamError(f"[{name}] {key} must be a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ParamError(f"[{name}] {key} must be finite, got {value!r}")
        if key in _STRICTLY_POSITIVE and not value > 0:
            raise ParamError(f"[{name}] {key} must be > 0, got {value!r}")
        if value < 0:
            raise ParamError(f"[{name}] {key} must be >= 0, got {value!r}")
        values[key] = value
    return cls(**values)


def parse_params(text: str) -> ChannelParams:
    """Parse and validate the text of a parameter file; raise ParamError if it is bad."""
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise ParamError(f"not valid TOML: {err}") from err
    unknown = sorted(set(doc) - set(_SCHEMA) - set(_OPTIONAL_SCHEMA))
    if unknown:
        raise ParamError(f"unknown table(s): {', '.join(unknown)}")
    missing = sorted(set(_SCHEMA) - set(doc))
    if missing:
        raise ParamError(f"missing table(s): {', '.join(missing)}")
    params = ChannelParams(**{name: _check_section(name, doc[name], cls)
                              for name, cls in (_SCHEMA | _OPTIONAL_SCHEMA).items()
                              if name in doc})
    cpl = params.coupling
    if cpl is not None:
        for key in ("lm_over_l", "cm_over_c"):
            if not getattr(cpl, key) < 1:
                raise ParamError(f"[coupling] {key} must be in [0, 1), got {getattr(cpl, key)!r}")
    lad = params.ladder
    if not lad.delay_fraction < 1:
        raise ParamError(f"[ladder] delay_fraction must be in (0, 1), got {lad.delay_fraction!r}")
    if lad.delay_fraction <= 0:
        raise ParamError(f"[ladder] delay_fraction must be in (0, 1), got {lad.delay_fraction!r}")
    if not lad.fit_fmax_hz > lad.fit_fmin_hz:
        raise ParamError("[ladder] fit_fmax_hz must be above fit_fmin_hz")
    return params


def load_params(path: str | os.PathLike) -> ChannelParams:
    """Read and validate a parameter file; raise ParamError if it is missing or bad."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as err:
        raise ParamError(f"cannot read parameter file: {err}") from err
    return parse_params(text)


# --------------------------------------------------------------------------------------
# Target trace
# --------------------------------------------------------------------------------------


def length_m(trace: TraceParams) -> float:
    """l (m)."""
    return trace.length_mm * 1e-3


def l_h_per_m(trace: TraceParams) -> float:
    """External inductance L' = Z0 sqrt(er) / c0 (H/m)."""
    return trace.z0_ohm * math.sqrt(trace.er_eff) / C0_M_PER_S


def c_f_per_m(trace: TraceParams) -> float:
    """Capacitance C' = sqrt(er) / (c0 Z0) (F/m)."""
    return math.sqrt(trace.er_eff) / (C0_M_PER_S * trace.z0_ohm)


def delay_s(trace: TraceParams) -> float:
    """Trace delay T = l sqrt(er) / c0 (s)."""
    return length_m(trace) * math.sqrt(trace.er_eff) / C0_M_PER_S


def z_per_m(f_hz: np.ndarray, trace: TraceParams) -> np.ndarray:
    """Z'(f) = Rdc + Rs sqrt(f) (1 + j) + j omega L' (ohm/m)."""
    omega = 2 * np.pi * f_hz
    return (trace.rdc_ohm_per_m + trace.rs_ohm_per_m_rthz * np.sqrt(f_hz) * (1 + 1j)
            + 1j * omega * l_h_per_m(trace))


def y_per_m(f_hz: np.ndarray, trace: TraceParams) -> np.ndarray:
    """Y'(f) = omega C' tan(delta) + j omega C' (S/m)."""
    omega = 2 * np.pi * f_hz
    return omega * c_f_per_m(trace) * trace.tan_delta + 1j * omega * c_f_per_m(trace)


def line_abcd(gamma_l: np.ndarray, zc_ohm: np.ndarray) -> np.ndarray:
    """ABCD of a uniform line: [[cosh gl, Zc sinh gl], [sinh gl / Zc, cosh gl]], shape (F, 2, 2)."""
    abcd = np.empty(np.shape(gamma_l) + (2, 2), dtype=complex)
    abcd[..., 0, 0] = np.cosh(gamma_l)
    abcd[..., 0, 1] = zc_ohm * np.sinh(gamma_l)
    abcd[..., 1, 0] = np.sinh(gamma_l) / zc_ohm
    abcd[..., 1, 1] = np.cosh(gamma_l)
    return abcd


def target_trace_abcd(f_hz: np.ndarray, trace: TraceParams) -> np.ndarray:
    """ABCD of the distributed target trace: gamma = sqrt(Z'Y'), Zc = sqrt(Z'/Y')."""
    f_hz = np.maximum(np.asarray(f_hz, dtype=float), 1.0)  # Zc is 0/0 at DC: use 1 Hz
    z = z_per_m(f_hz, trace)
    y = y_per_m(f_hz, trace)
    gamma_per_m = np.sqrt(z * y)
    zc_ohm = np.sqrt(z / y)
    return line_abcd(gamma_per_m * length_m(trace), zc_ohm)


def s21_from_abcd(abcd: np.ndarray, z_ref_ohm: float) -> np.ndarray:
    """S21 = 2 / (A + B/Zref + C Zref + D) for equal real reference impedances."""
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    c, d = abcd[..., 1, 0], abcd[..., 1, 1]
    return 2.0 / (a + b / z_ref_ohm + c * z_ref_ohm + d)


def cascade(*abcds: np.ndarray) -> np.ndarray:
    """ABCD of two-ports in cascade, left to right."""
    out = abcds[0]
    for nxt in abcds[1:]:
        out = out @ nxt
    return out


def series_abcd(z_ohm: np.ndarray) -> np.ndarray:
    """[[1, Z], [0, 1]]."""
    abcd = np.zeros(np.shape(z_ohm) + (2, 2), dtype=complex)
    abcd[..., 0, 0] = 1
    abcd[..., 0, 1] = z_ohm
    abcd[..., 1, 1] = 1
    return abcd


def shunt_abcd(y_s: np.ndarray) -> np.ndarray:
    """[[1, 0], [Y, 1]]."""
    abcd = np.zeros(np.shape(y_s) + (2, 2), dtype=complex)
    abcd[..., 0, 0] = 1
    abcd[..., 1, 0] = y_s
    abcd[..., 1, 1] = 1
    return abcd


def lossless_line_abcd(f_hz: np.ndarray, z0_ohm: float, delay: float) -> np.ndarray:
    """ABCD of a lossless line of impedance Z0 (ohm) and delay (s): gl = j omega delay."""
    gamma_l = 1j * 2 * np.pi * np.asarray(f_hz, dtype=float) * delay
    return line_abcd(gamma_l, np.full(np.shape(gamma_l), z0_ohm, dtype=complex))


# --------------------------------------------------------------------------------------
# Connector
# --------------------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class ConnectorElements:
    l_half_h: float  # each of the two series inductors of one L-C-L section (H)
    c_f: float  # shunt capacitor of one section (F)
    sections: int  # number of sections (1)


def connector_elements(conn: ConnectorParams) -> ConnectorElements:
    """Per section i of n: L = Zk tk / n split in two halves, C = tk / (Zk n)."""
    tk_s = conn.delay_ps * 1e-12
    return ConnectorElements(l_half_h=conn.z_ohm * tk_s / conn.sections / 2,
                             c_f=tk_s / (conn.z_ohm * conn.sections),
                             sections=conn.sections)


def connector_abcd(f_hz: np.ndarray, conn: ConnectorParams) -> np.ndarray:
    """ABCD of the connector's L/2 - C - L/2 sections."""
    return connector_elements_abcd(f_hz, connector_elements(conn))


def connector_elements_abcd(f_hz: np.ndarray, el: ConnectorElements) -> np.ndarray:
    """ABCD of L/2 - C - L/2 sections of the given element values."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    half = series_abcd(1j * omega * el.l_half_h)
    one = cascade(half, shunt_abcd(1j * omega * el.c_f), half)
    return cascade(*([one] * el.sections))


# --------------------------------------------------------------------------------------
# Ladder
# --------------------------------------------------------------------------------------


def _branch_basis(f_hz: np.ndarray, tau_s: np.ndarray) -> np.ndarray:
    """j omega tau / (1 + j omega tau), shape (F, M): one column per branch."""
    jwt = 1j * 2 * np.pi * f_hz[:, None] * tau_s[None, :]
    return jwt / (1 + jwt)


def _fit_grid(lad: LadderParams) -> np.ndarray:
    """Fit frequencies (Hz): 40 a decade over the fit band."""
    decades = math.log10(lad.fit_fmax_hz / lad.fit_fmin_hz)
    return np.logspace(math.log10(lad.fit_fmin_hz), math.log10(lad.fit_fmax_hz),
                       int(round(40 * decades)) + 1)


BRANCH_SPAN = 3.0  # branch corners reach this factor beyond each edge of the fit band (1)


def _branch_taus(lad: LadderParams, count: int) -> np.ndarray:
    """Branch time constants tau = 1 / (2 pi fk) (s), fk log-spaced from fmin / BRANCH_SPAN
    to fmax * BRANCH_SPAN, so that the fit holds up to the edges of the band."""
    f_k = np.logspace(math.log10(lad.fit_fmin_hz / BRANCH_SPAN),
                      math.log10(lad.fit_fmax_hz * BRANCH_SPAN), count)
    return 1 / (2 * np.pi * f_k)


@dataclasses.dataclass(frozen=True)
class BranchFit:
    tau_s: np.ndarray  # branch time constants (s)
    weight: np.ndarray  # r_m (ohm/m) for skin branches, g_n (S/m) for dielectric branches
    max_rel_error: float  # worst relative error of the fitted quantity over the fit band (1)


def fit_skin_branches(trace: TraceParams, lad: LadderParams) -> BranchFit:
    """Non-negative r_m with sum_m r_m j w t_m / (1 + j w t_m) ~ Rs sqrt(f) (1 + j).

    Least squares on real and imaginary parts, each relative to Rs sqrt(f).
    """
    f_hz = _fit_grid(lad)
    tau_s = _branch_taus(lad, lad.skin_branches)
    basis = _branch_basis(f_hz, tau_s)
    scale = trace.rs_ohm_per_m_rthz * np.sqrt(f_hz)
    if trace.rs_ohm_per_m_rthz == 0:
        return BranchFit(tau_s, np.zeros(lad.skin_branches), 0.0)
    target = scale * (1 + 1j)
    a = np.vstack([basis.real / scale[:, None], basis.imag / scale[:, None]])
    b = np.concatenate([target.real / scale, target.imag / scale])
    weight, _ = nnls(a, b, maxiter=100 * a.shape[1])
    fit = basis @ weight
    err = float(np.max(np.abs(fit - target) / np.abs(target)))
    return BranchFit(tau_s, weight, err)


def fit_dielectric_branches(trace: TraceParams, lad: LadderParams) -> BranchFit:
    """Non-negative g_n with Re sum_n g_n j w t_n / (1 + j w t_n) ~ omega C' tan(delta).

    Least squares on the real part relative to omega C' tan(delta); the imaginary part
    (the branches' capacitance, a causal dispersion) follows from the fit.
    """
    f_hz = _fit_grid(lad)
    tau_s = _branch_taus(lad, lad.dielectric_branches)
    basis = _branch_basis(f_hz, tau_s)
    target = 2 * np.pi * f_hz * c_f_per_m(trace) * trace.tan_delta
    if trace.tan_delta == 0:
        return BranchFit(tau_s, np.zeros(lad.dielectric_branches), 0.0)
    a = basis.real / target[:, None]
    weight, _ = nnls(a, np.ones_like(target), maxiter=100 * a.shape[1])
    err = float(np.max(np.abs(basis.real @ weight - target) / target))
    return BranchFit(tau_s, weight, err)


@dataclasses.dataclass(frozen=True)
class LadderElements:
    """Element values of one pi section (the end shunts are halves of these)."""

    sections: int  # N (1)
    section_length_m: float  # d = l / N (m)
    r_dc_ohm: float  # Rdc d (ohm)
    l_main_h: float  # k L' d (H)
    skin_r_ohm: tuple[float, ...]  # r_m d (ohm)
    skin_l_h: tuple[float, ...]  # r_m d t_m (H)
    c_main_f: float  # Cm' d (F)
    diel_r_ohm: tuple[float, ...]  # 1 / (g_n d) (ohm)
    diel_c_f: tuple[float, ...]  # g_n d t_n (F)
    t_line_delay_s: float  # target phase delay less the ladder's, at match_hz (s)
    skin_fit_error: float  # worst relative error of the skin fit over the band (1)
    diel_fit_error: float  # worst relative error of the dielectric fit over the band (1)


def ladder_elements(params: ChannelParams) -> LadderElements:
    trace, lad = params.trace, params.ladder
    d_m = length_m(trace) / lad.sections
    k = lad.delay_fraction
    skin = fit_skin_branches(trace, lad)
    diel = fit_dielectric_branches(trace, lad)
    keep_s = skin.weight > 0
    keep_d = diel.weight > 0
    # Inductance and capacitance that the branches add at the match frequency: the main L
    # and C make up the rest of k L' and k C', so that the ladder's impedance there is Z0.
    f_match = np.array([lad.match_hz])
    w_match = 2 * np.pi * lad.match_hz
    skin_l_h_per_m = float(_branch_basis(f_match, skin.tau_s)[0].imag @ skin.weight) / w_match
    diel_c_f_per_m = float(_branch_basis(f_match, diel.tau_s)[0].imag @ diel.weight) / w_match
    l_main_h_per_m = k * l_h_per_m(trace) - skin_l_h_per_m
    c_main_f_per_m = k * c_f_per_m(trace) - diel_c_f_per_m
    if l_main_h_per_m <= 0 or c_main_f_per_m <= 0:
        raise ParamError("[ladder] delay_fraction too small: the branches alone exceed "
                         "k L' or k C' at match_hz")
    el = LadderElements(
        sections=lad.sections,
        section_length_m=d_m,
        r_dc_ohm=trace.rdc_ohm_per_m * d_m,
        l_main_h=l_main_h_per_m * d_m,
        skin_r_ohm=tuple(float(r * d_m) for r in skin.weight[keep_s]),
        skin_l_h=tuple(float(r * d_m * t) for r, t in zip(skin.weight[keep_s],
                                                           skin.tau_s[keep_s])),
        c_main_f=c_main_f_per_m * d_m,
        diel_r_ohm=tuple(float(1 / (g * d_m)) for g in diel.weight[keep_d]),
        diel_c_f=tuple(float(g * d_m * t) for g, t in zip(diel.weight[keep_d],
                                                           diel.tau_s[keep_d])),
        t_line_delay_s=0.0,  # set below, once the sections are known
        skin_fit_error=skin.max_rel_error,
        diel_fit_error=diel.max_rel_error,
    )
    # T line delay: the target's phase delay at the match frequency, beta l / w, less the
    # ladder's (Bloch phase of N pi sections, cosh(gamma_B) = 1 + Z Y / 2).
    z_sec = section_z_ohm(f_match, el)[0]
    y_sec = section_y_s(f_match, el)[0]
    ladder_phase_delay_s = lad.sections * np.arccosh(1 + z_sec * y_sec / 2).imag / w_match
    target_gamma = np.sqrt(z_per_m(f_match, trace) * y_per_m(f_match, trace))[0]
    target_phase_delay_s = target_gamma.imag * length_m(trace) / w_match
    t_line_delay_s = float(target_phase_delay_s - ladder_phase_delay_s)
    if t_line_delay_s <= 0:
        raise ParamError("[ladder] delay_fraction too large: no delay is left for the T line")
    return dataclasses.replace(el, t_line_delay_s=t_line_delay_s)


def section_z_ohm(f_hz: np.ndarray, el: LadderElements) -> np.ndarray:
    """Series impedance of one section: Rdc d + sum (R || L) + j w Lm (ohm)."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    z = el.r_dc_ohm + 1j * omega * el.l_main_h
    for r, l_h in zip(el.skin_r_ohm, el.skin_l_h):
        z = z + r * 1j * omega * l_h / (r + 1j * omega * l_h)
    return z


def section_y_s(f_hz: np.ndarray, el: LadderElements) -> np.ndarray:
    """Shunt admittance of one section: j w Cm + sum 1 / (R + 1/(j w C)) (S)."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    y = 1j * omega * el.c_main_f
    for r, c in zip(el.diel_r_ohm, el.diel_c_f):
        y = y + 1j * omega * c / (1 + 1j * omega * r * c)
    return y


def ladder_abcd(f_hz: np.ndarray, el: LadderElements) -> np.ndarray:
    """Pi ladder: Y/2, then N times (Z, then Y, the last one Y/2)."""
    z = series_abcd(section_z_ohm(f_hz, el))
    y = section_y_s(f_hz, el)
    y_half = shunt_abcd(y / 2)
    body = cascade(z, shunt_abcd(y))
    out = y_half
    for _ in range(el.sections - 1):
        out = out @ body
    return cascade(out, z, y_half)


def model_abcd(f_hz: np.ndarray, params: ChannelParams) -> np.ndarray:
    """The netlist's ABCD: ladder, lossless T line, connector."""
    el = ladder_elements(params)
    return cascade(ladder_abcd(f_hz, el),
                   lossless_line_abcd(f_hz, params.trace.z0_ohm, el.t_line_delay_s),
                   connector_abcd(f_hz, params.connector))


def model_s21(f_hz: np.ndarray, params: ChannelParams, z_ref_ohm: float = 50.0) -> np.ndarray:
    """S21 of the generated netlist (one side), equal to the channel's SDD21 (1)."""
    return s21_from_abcd(model_abcd(np.asarray(f_hz, dtype=float), params), z_ref_ohm)


def target_s21(f_hz: np.ndarray, params: ChannelParams, z_ref_ohm: float = 50.0) -> np.ndarray:
    """S21 of the distributed target trace followed by the connector (1)."""
    f_hz = np.asarray(f_hz, dtype=float)
    return s21_from_abcd(cascade(target_trace_abcd(f_hz, params.trace),
                                 connector_abcd(f_hz, params.connector)), z_ref_ohm)


def target_network(f_hz: np.ndarray, params: ChannelParams):
    """scikit-rf Network of the target trace alone (DefinedGammaZ0, reference Z0)."""
    import skrf
    from skrf.media import DefinedGammaZ0

    f_hz = np.asarray(f_hz, dtype=float)
    freq = skrf.Frequency.from_f(f_hz, unit="Hz")
    z = z_per_m(f_hz, params.trace)
    y = y_per_m(f_hz, params.trace)
    media = DefinedGammaZ0(frequency=freq, z0_port=params.trace.z0_ohm,
                           z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(length_m(params.trace), unit="m")


def model_network(f_hz: np.ndarray, params: ChannelParams):
    """scikit-rf Network of the generated netlist from its ABCD product, reference 50 ohm."""
    import skrf

    f_hz = np.asarray(f_hz, dtype=float)
    freq = skrf.Frequency.from_f(f_hz, unit="Hz")
    return skrf.Network(frequency=freq, s=skrf.network.a2s(model_abcd(f_hz, params), 50.0),
                        z0=50.0)


def total_delay_s(params: ChannelParams) -> float:
    """Nominal delay: trace T plus connector delay (s)."""
    return delay_s(params.trace) + params.connector.delay_ps * 1e-12


def db(x: np.ndarray) -> np.ndarray:
    """20 log10 |x| (dB)."""
    return 20 * np.log10(np.abs(x))


# --------------------------------------------------------------------------------------
# The coupled form: the victim's pair and the aggressor's pair side by side
# --------------------------------------------------------------------------------------

# The coupled netlist: `.subckt channel_xt vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n`
# (victim near end, aggressor near end, victim far end, aggressor far end; ground node 0),
# generated by `python -m tl.channel --coupled channel/params.toml channel/channel_xt.spice`.
XT_NETLIST = REPO_ROOT / "channel" / "channel_xt.spice"
XT_SUBCKT = "channel_xt"
XT_PORTS = ("vin_p", "vin_n", "ain_p", "ain_n", "vout_p", "vout_n", "aout_p", "aout_n")


def coupled_netlist_path() -> Path:
    """The netlist's path: channel/channel_xt.spice in the repository, the subcircuit
    `channel_xt` with ports XT_PORTS (single-ended order of coupled_s), made by `make channel`
    and compared by `make channel-check`. A bench includes it with `.include` and instantiates
    `x... vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n channel_xt`."""
    return XT_NETLIST


def require_coupling(params: ChannelParams) -> CouplingParams:
    """The [coupling] table, or ParamError: the coupled form has no default coupling."""
    if params.coupling is None:
        raise ParamError("missing table(s): coupling (the coupled form needs it)")
    return params.coupling


@dataclasses.dataclass(frozen=True)
class CoupledElements:
    """Element values of the coupled pair (victim n trace, aggressor p trace)."""

    m_ladder_h: float  # mutual inductance of one ladder section: (Lm'/L') k L' d (H)
    k_ladder: float  # its coupling factor M / Lm d, on the main inductors (1)
    c_mut_ladder_f: float  # mutual capacitor of one full section: (Cm'/C') k C' d (F)
    c_gnd_ladder_f: float  # a coupled trace's main ground capacitor: Cm d - Cmut (F)
    c_mut_conn_f: float  # mutual capacitor of one connector section: (Cm'/C') C (F)
    c_gnd_conn_f: float  # a coupled trace's connector ground capacitor: C - Cmut (F)
    z_even_ohm: float  # even-mode T line: Z0 sqrt((1 + kl) / (1 - kc)) (ohm)
    z_odd_ohm: float  # odd-mode T line: Z0 sqrt((1 - kl) / (1 + kc)) (ohm)
    t_even_s: float  # even-mode T line delay: Tt sqrt((1 + kl) (1 - kc)) (s)
    t_odd_s: float  # odd-mode T line delay: Tt sqrt((1 - kl) (1 + kc)) (s)


def coupled_elements(params: ChannelParams) -> CoupledElements:
    """The mutual elements from Lm'/L' = kl and Cm'/C' = kc (ParamError if unbuildable)."""
    cpl = require_coupling(params)
    tr, lad = params.trace, params.ladder
    el = ladder_elements(params)
    kl, kc = cpl.lm_over_l, cpl.cm_over_c
    d_m = el.section_length_m
    k = lad.delay_fraction
    m_ladder_h = kl * k * l_h_per_m(tr) * d_m
    c_mut_ladder_f = kc * k * c_f_per_m(tr) * d_m
    if not m_ladder_h < el.l_main_h:
        raise ParamError("[coupling] lm_over_l too large: the ladder's mutual inductance "
                         "reaches its main inductance (K >= 1)")
    if not c_mut_ladder_f < el.c_main_f:
        raise ParamError("[coupling] cm_over_c too large: the ladder's mutual capacitor "
                         "takes all of its main capacitor")
    ce = connector_elements(params.connector)
    t_line = el.t_line_delay_s
    return CoupledElements(
        m_ladder_h=m_ladder_h,
        k_ladder=m_ladder_h / el.l_main_h,
        c_mut_ladder_f=c_mut_ladder_f,
        c_gnd_ladder_f=el.c_main_f - c_mut_ladder_f,
        c_mut_conn_f=kc * ce.c_f,
        c_gnd_conn_f=(1 - kc) * ce.c_f,
        z_even_ohm=tr.z0_ohm * math.sqrt((1 + kl) / (1 - kc)),
        z_odd_ohm=tr.z0_ohm * math.sqrt((1 - kl) / (1 + kc)),
        t_even_s=t_line * math.sqrt((1 + kl) * (1 - kc)),
        t_odd_s=t_line * math.sqrt((1 - kl) * (1 + kc)),
    )


def mode_abcd(f_hz: np.ndarray, params: ChannelParams, sign: int) -> np.ndarray:
    """ABCD of the coupled pair's even (sign +1) or odd (sign -1) mode, one trace's view.

    Ladder: main L + sign M, main ground C - sign Cmut; T line Z_e, t_e (Z_o, t_o);
    connector: L/2 (1 + sign kl), C (1 - sign kc)."""
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 (even) or -1 (odd), got {sign!r}")
    f_hz = np.asarray(f_hz, dtype=float)
    cpl = require_coupling(params)
    el = ladder_elements(params)
    xe = coupled_elements(params)
    ce = connector_elements(params.connector)
    el_m = dataclasses.replace(el, l_main_h=el.l_main_h + sign * xe.m_ladder_h,
                               c_main_f=el.c_main_f - sign * xe.c_mut_ladder_f)
    ce_m = dataclasses.replace(ce, l_half_h=ce.l_half_h * (1 + sign * cpl.lm_over_l),
                               c_f=ce.c_f * (1 - sign * cpl.cm_over_c))
    z_m, t_m = ((xe.z_even_ohm, xe.t_even_s) if sign > 0 else (xe.z_odd_ohm, xe.t_odd_s))
    return cascade(ladder_abcd(f_hz, el_m), lossless_line_abcd(f_hz, z_m, t_m),
                   connector_elements_abcd(f_hz, ce_m))


def s2_from_abcd(abcd: np.ndarray, z_ref_ohm: float) -> np.ndarray:
    """2-port S of an ABCD, both ports referred to the real Zref: shape (F, 2, 2)."""
    a, b = abcd[..., 0, 0], abcd[..., 0, 1] / z_ref_ohm
    c, d = abcd[..., 1, 0] * z_ref_ohm, abcd[..., 1, 1]
    den = a + b + c + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b - c - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b - c + d) / den
    return s


def coupled_s(f_hz: np.ndarray, params: ChannelParams, z_ref_ohm: float = 50.0) -> np.ndarray:
    """Single-ended S of the coupled netlist, every port referred to Zref: shape (F, 8, 8),
    ports in XT_PORTS order. Traces vp and an: the uncoupled line; traces vn and ap: with
    the modes' S^e and S^o, S(vn, vn) = (S^e + S^o) / 2 and S(vn, ap) = (S^e - S^o) / 2."""
    f_hz = np.asarray(f_hz, dtype=float)
    alone = s2_from_abcd(model_abcd(f_hz, params), z_ref_ohm)
    even = s2_from_abcd(mode_abcd(f_hz, params, +1), z_ref_ohm)
    odd = s2_from_abcd(mode_abcd(f_hz, params, -1), z_ref_ohm)
    s = np.zeros(f_hz.shape + (8, 8), dtype=complex)
    ends = {"vp": (0, 4), "vn": (1, 5), "ap": (2, 6), "an": (3, 7)}
    for trace in ("vp", "an"):
        idx = ends[trace]
        for i in range(2):
            for j in range(2):
                s[..., idx[i], idx[j]] = alone[..., i, j]
    for t1 in ("vn", "ap"):
        for t2 in ("vn", "ap"):
            sign = 1 if t1 == t2 else -1
            for i in range(2):
                for j in range(2):
                    s[..., ends[t1][i], ends[t2][j]] = (even[..., i, j]
                                                        + sign * odd[..., i, j]) / 2
    return s


def mixed_mode_sdd(s_se: np.ndarray) -> np.ndarray:
    """Differential-to-differential S of an 8-port in XT_PORTS order (pairs 0-1, 2-3, 4-5,
    6-7: victim near, aggressor near, victim far, aggressor far), 100 ohm differential
    reference from 50 ohm a port: SDD_ij = (S_pipj - S_pinj - S_nipj + S_ninj) / 2,
    shape (F, 4, 4)."""
    p = np.array([0, 2, 4, 6])
    n = p + 1
    return (s_se[..., p[:, None], p[None, :]] - s_se[..., p[:, None], n[None, :]]
            - s_se[..., n[:, None], p[None, :]] + s_se[..., n[:, None], n[None, :]]) / 2


@dataclasses.dataclass(frozen=True)
class CoupledTransfers:
    """Differential transfers of the coupled channel, every port terminated in 50 ohm a side
    (100 ohm differential); incident differential wave 1 V at the driven pair."""

    f_hz: np.ndarray  # frequencies (Hz)
    sdd21: np.ndarray  # victim near -> victim far (the victim's thru) (1)
    fext: np.ndarray  # aggressor near -> victim far (far-end crosstalk) (1)
    next: np.ndarray  # aggressor near -> victim near (near-end crosstalk) (1)


def coupled_transfers(f_hz: np.ndarray, params: ChannelParams) -> CoupledTransfers:
    """Victim SDD21, FEXT and NEXT from the generator's equations (mixed_mode_sdd of
    coupled_s). With only trace vn coupled to trace ap, FEXT = -(S21^e - S21^o) / 4 and
    NEXT = -(S11^e - S11^o) / 4."""
    f_hz = np.asarray(f_hz, dtype=float)
    sdd = mixed_mode_sdd(coupled_s(f_hz, params))
    return CoupledTransfers(f_hz=f_hz, sdd21=sdd[..., 2, 0], fext=sdd[..., 2, 1],
                            next=sdd[..., 0, 1])


F_NYQUIST_HZ = 5.12e9  # Nyquist frequency of 10.24 GBd, where the coupling is sized (Hz)


@dataclasses.dataclass(frozen=True)
class CoupledFigures:
    """The coupled channel's figures at 5.12 GHz (generator's equations)."""

    sdd21_db: float  # victim thru, 20 log10 |SDD21| (dB)
    fext_db: float  # 20 log10 |FEXT| (dB)
    next_db: float  # 20 log10 |NEXT| at 5.12 GHz itself (dB)
    next_ripple_db: float  # NEXT's power averaged over one ripple period 1/(2 T) (dB)


def coupled_figures(params: ChannelParams, f_hz: float = F_NYQUIST_HZ) -> CoupledFigures:
    """SDD21, FEXT and NEXT at f_hz; NEXT also as its mean power over f_hz +- 1/(4 T) (T: the
    nominal delay, total_delay_s), 201 points: the round trip makes NEXT ripple with period
    1/(2 T), and the sizing in params.toml is on this mean."""
    half = 1 / (4 * total_delay_s(params))
    band = np.linspace(f_hz - half, f_hz + half, 201)
    t = coupled_transfers(np.concatenate([[f_hz], band]), params)
    return CoupledFigures(
        sdd21_db=float(db(t.sdd21[0])), fext_db=float(db(t.fext[0])),
        next_db=float(db(t.next[0])),
        next_ripple_db=float(10 * np.log10(np.mean(np.abs(t.next[1:]) ** 2))))


# --------------------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------------------


def _v(x: float) -> str:
    return f"{x:.6g}"


def _repo_relative(path: str | os.PathLike) -> str:
    """Path relative to the repository root if inside it, else its file name."""
    p = Path(path).resolve()
    try:
        return p.relative_to(REPO_ROOT).as_posix()
    except ValueError:
        return p.name


def _ladder_lines(side: str, in_node: str, el: LadderElements,
                  c_gnd_f: float) -> list[str]:
    """One side's pi ladder from in_node to node f"{side}{N}"; c_gnd_f: its main ground
    capacitor of a full section (Cm d, less the mutual capacitor on a coupled trace)."""
    lines = []
    n = el.sections
    nodes = [in_node] + [f"{side}{i}" for i in range(1, n + 1)]
    for i in range(n + 1):
        # Pi sections: half shunts at both ends, full shunts between sections.
        scale = 0.5 if i in (0, n) else 1.0
        node = nodes[i]
        tag = f"{side}{i}"
        lines.append(f"cm{tag} {node} 0 {_v(c_gnd_f * scale)}")
        for j, (r, c) in enumerate(zip(el.diel_r_ohm, el.diel_c_f)):
            lines.append(f"rd{tag}_{j} {node} {tag}d{j} {_v(r / scale)}")
            lines.append(f"cd{tag}_{j} {tag}d{j} 0 {_v(c * scale)}")
        if i == n:
            break
        chain = [node] + [f"{tag}s{j}" for j in range(len(el.skin_r_ohm) + 1)]
        lines.append(f"r{tag} {chain[0]} {chain[1]} {_v(el.r_dc_ohm)}")
        for j, (r, l_h) in enumerate(zip(el.skin_r_ohm, el.skin_l_h)):
            lines.append(f"rs{tag}_{j} {chain[j + 1]} {chain[j + 2]} {_v(r)}")
            lines.append(f"ls{tag}_{j} {chain[j + 1]} {chain[j + 2]} {_v(l_h)}")
        lines.append(f"l{tag} {chain[-1]} {nodes[i + 1]} {_v(el.l_main_h)}")
    return lines


def _connector_lines(side: str, in_node: str, out_node: str, ce: ConnectorElements,
                     c_gnd_f: float) -> list[str]:
    """One side's connector L/2-C-L/2 sections; c_gnd_f: each section's ground capacitor."""
    lines = []
    prev = in_node
    for s in range(ce.sections):
        last = s == ce.sections - 1
        mid_a = f"{side}k{s}a"
        nxt = out_node if last else f"{side}k{s}"
        lines.append(f"lk{side}{s}a {prev} {mid_a} {_v(ce.l_half_h)}")
        lines.append(f"ck{side}{s} {mid_a} 0 {_v(c_gnd_f)}")
        lines.append(f"lk{side}{s}b {mid_a} {nxt} {_v(ce.l_half_h)}")
        prev = nxt
    return lines


def _header_lines(params: ChannelParams, el: LadderElements) -> list[str]:
    """The trace, ladder and connector lines of a netlist's header."""
    tr, lad, cn = params.trace, params.ladder, params.connector
    return [
        f"* trace: {_v(tr.length_mm)} mm, Z0 {_v(tr.z0_ohm)} ohm, er_eff {_v(tr.er_eff)},"
        f" tan_delta {_v(tr.tan_delta)}, Rdc {_v(tr.rdc_ohm_per_m)} ohm/m,"
        f" Rs {_v(tr.rs_ohm_per_m_rthz)} ohm/(m sqrt(Hz))",
        f"* trace delay {_v(delay_s(tr) * 1e12)} ps: ladder {_v(lad.delay_fraction)} of it in"
        f" {el.sections} pi sections, T line {_v(el.t_line_delay_s * 1e12)} ps",
        f"* skin: {len(el.skin_r_ohm)} R||L branches a section (fit error"
        f" {100 * el.skin_fit_error:.2g} % over {_v(lad.fit_fmin_hz)}..{_v(lad.fit_fmax_hz)} Hz);"
        f" dielectric: {len(el.diel_r_ohm)} R-C branches a shunt (fit error"
        f" {100 * el.diel_fit_error:.2g} %)",
        f"* connector: {_v(cn.z_ohm)} ohm, {_v(cn.delay_ps)} ps, {cn.sections} L-C-L sections",
    ]


def netlist_text(params: ChannelParams, params_name: str, out_name: str) -> str:
    """The subcircuit text; params_name and out_name are the names written in the header."""
    el = ladder_elements(params)
    ce = connector_elements(params.connector)
    tr, lad = params.trace, params.ladder
    lines = [
        f"* Generated by `python -m tl.channel {params_name} {out_name}` from {params_name};"
        " do not edit.",
        "* Channel: 100 ohm differential board trace with one connector (bench only).",
        "* Each side is an uncoupled 50 ohm single-ended line to ground (node 0); driven",
        "* differentially between 50 ohm terminations its S21 is the channel's SDD21.",
        "* Per side: in -> RLGC loss ladder -> lossless T line -> connector L-C-L -> out.",
        *_header_lines(params, el),
        ".subckt channel in_p in_n out_p out_n",
    ]
    for side in ("p", "n"):
        lines.append(f"* side {side}")
        lines += _ladder_lines(side, f"in_{side}", el, el.c_main_f)
        lines.append(f"t{side} {side}{el.sections} 0 {side}t 0 z0={_v(tr.z0_ohm)}"
                     f" td={_v(el.t_line_delay_s)} rel={_v(lad.t_rel)}")
        lines += _connector_lines(side, f"{side}t", f"out_{side}", ce, ce.c_f)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def _modal_end_lines(end: str, a_node: str, b_node: str) -> list[str]:
    """The even/odd transformation at one end of the coupled T lines (controlled sources).

    Physical nodes a (victim n) and b (aggressor p), modal nodes xe{end}, xo{end}:
    V_a = v_e + v_o and V_b = v_e - v_o (E sources in series), i_e = (I_a + I_b) / 2 and
    i_o = (I_a - I_b) / 2 (F sources, I_a and I_b sensed by 0 V sources), so that a modal
    line of impedance Z_e (Z_o) presents the physical even (odd) impedance Z_e (Z_o)."""
    xa, xb, xe, xo = f"xa{end}", f"xb{end}", f"xe{end}", f"xo{end}"
    return [
        f"vxa{end} {a_node} {xa} 0",
        f"exa{end}e {xa} {xa}m {xe} 0 1",
        f"exa{end}o {xa}m 0 {xo} 0 1",
        f"vxb{end} {b_node} {xb} 0",
        f"exb{end}e {xb} {xb}m {xe} 0 1",
        f"exb{end}o {xb}m 0 {xo} 0 -1",
        f"fxe{end}a 0 {xe} vxa{end} 0.5",
        f"fxe{end}b 0 {xe} vxb{end} 0.5",
        f"fxo{end}a 0 {xo} vxa{end} 0.5",
        f"fxo{end}b 0 {xo} vxb{end} -0.5",
    ]


def coupled_netlist_text(params: ChannelParams, params_name: str, out_name: str) -> str:
    """The coupled subcircuit `channel_xt` (XT_PORTS); raises ParamError without [coupling]."""
    el = ladder_elements(params)
    ce = connector_elements(params.connector)
    xe = coupled_elements(params)
    cpl = require_coupling(params)
    tr, lad = params.trace, params.ladder
    n = el.sections
    lines = [
        f"* Generated by `python -m tl.channel --coupled {params_name} {out_name}` from"
        f" {params_name}; do not edit.",
        "* Coupled channel: the victim's pair (v) and the aggressor's pair (a) side by side,",
        "* each 100 ohm differential with one connector (bench only). Every trace is the",
        "* uncoupled channel's 50 ohm line to ground (node 0); the aggressor's p trace runs",
        "* beside the victim's n trace over the whole length and through the connector, coupled",
        f"* by Lm'/L' = {_v(cpl.lm_over_l)} and Cm'/C' = {_v(cpl.cm_over_c)}"
        " (the Maxwell diagonal kept: the ground capacitor is C - Cm).",
        "* Per trace: in -> RLGC loss ladder -> lossless T line -> connector L-C-L -> out.",
        "* Coupled pair: each ladder section's main inductors coupled by K, a mutual capacitor",
        "* between their nodes; the T lines as even and odd modal lines between controlled-",
        "* source transformations at both ends (exact for a symmetric pair); the connector's",
        "* inductors coupled by K, a mutual capacitor at each section's middle.",
        *_header_lines(params, el),
        f"* coupled ladder section: M {_v(xe.m_ladder_h)} H (K {_v(xe.k_ladder)}),"
        f" Cmut {_v(xe.c_mut_ladder_f)} F",
        f"* modal T lines: even {_v(xe.z_even_ohm)} ohm {_v(xe.t_even_s * 1e12)} ps,"
        f" odd {_v(xe.z_odd_ohm)} ohm {_v(xe.t_odd_s * 1e12)} ps",
        f"* coupled connector section: K {_v(cpl.lm_over_l)}, Cmut {_v(xe.c_mut_conn_f)} F",
        ".subckt channel_xt " + " ".join(XT_PORTS),
    ]
    coupled = ("vn", "ap")
    for side in ("vp", "vn", "ap", "an"):
        lane, pol = side[0], side[1]
        pin, pout = f"{lane}in_{pol}", f"{lane}out_{pol}"
        lines.append(f"* trace {side}")
        if side in coupled:
            lines += _ladder_lines(side, pin, el, xe.c_gnd_ladder_f)
            lines += _connector_lines(side, f"{side}t", pout, ce, xe.c_gnd_conn_f)
        else:
            lines += _ladder_lines(side, pin, el, el.c_main_f)
            lines.append(f"t{side} {side}{n} 0 {side}t 0 z0={_v(tr.z0_ohm)}"
                         f" td={_v(el.t_line_delay_s)} rel={_v(lad.t_rel)}")
            lines += _connector_lines(side, f"{side}t", pout, ce, ce.c_f)
    lines.append("* coupling of trace vn and trace ap: ladder")
    if xe.k_ladder > 0:
        lines += [f"kx{i} lvn{i} lap{i} {_v(xe.k_ladder)}" for i in range(n)]
    if xe.c_mut_ladder_f > 0:
        nodes = [("vin_n", "ain_p")] + [(f"vn{i}", f"ap{i}") for i in range(1, n + 1)]
        for i, (a, b) in enumerate(nodes):
            scale = 0.5 if i in (0, n) else 1.0
            lines.append(f"cx{i} {a} {b} {_v(xe.c_mut_ladder_f * scale)}")
    lines.append("* coupling of trace vn and trace ap: even and odd modal T lines")
    lines += _modal_end_lines("1", f"vn{n}", f"ap{n}")
    lines.append(f"txe xe1 0 xe2 0 z0={_v(xe.z_even_ohm)} td={_v(xe.t_even_s)}"
                 f" rel={_v(lad.t_rel)}")
    lines.append(f"txo xo1 0 xo2 0 z0={_v(xe.z_odd_ohm)} td={_v(xe.t_odd_s)}"
                 f" rel={_v(lad.t_rel)}")
    lines += _modal_end_lines("2", "vnt", "apt")
    lines.append("* coupling of trace vn and trace ap: connector")
    for s in range(ce.sections):
        if cpl.lm_over_l > 0:
            lines.append(f"kxk{s}a lkvn{s}a lkap{s}a {_v(cpl.lm_over_l)}")
            lines.append(f"kxk{s}b lkvn{s}b lkap{s}b {_v(cpl.lm_over_l)}")
        if xe.c_mut_conn_f > 0:
            lines.append(f"cxk{s} vnk{s}a apk{s}a {_v(xe.c_mut_conn_f)}")
    lines.append(".ends channel_xt")
    return "\n".join(lines) + "\n"


def netlist_node_count(text: str) -> int:
    """Distinct nodes inside the subcircuit, ground excluded."""
    nodes: set[str] = set()
    inside = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
        if not inside or not low or low.startswith("*"):
            continue
        words = low.split()
        if words[0].startswith("k"):
            continue  # a K element names two inductors, no node
        count = 4 if words[0].startswith(("t", "e")) else 2
        nodes.update(w for w in words[1:1 + count] if w != "0")
    return len(nodes)


# --------------------------------------------------------------------------------------
# The 1-UI pulse of the channel's check (benches/channel.py runs it through ngspice)
# --------------------------------------------------------------------------------------

UI_S = 97.65625e-12  # unit interval at 10.24 GBd (s)
PULSE_T0_S = 50e-12  # start of the pulse's rising edge (s)
PULSE_EDGE_S = 10e-12  # 0-100 % edge time (s)


def pulse_spectrum(f_hz: np.ndarray) -> np.ndarray:
    """Spectrum of the 1-UI trapezoid (1 V, 10 ps edges, starts at PULSE_T0_S) (V s).

    Trapezoid = rect(UI) convolved with rect(edge)/edge, centred at t0 + edge/2 + UI/2.
    """
    centre = PULSE_T0_S + PULSE_EDGE_S / 2 + UI_S / 2
    return (UI_S * np.sinc(f_hz * UI_S) * np.sinc(f_hz * PULSE_EDGE_S)
            * np.exp(-2j * np.pi * f_hz * centre))


def pulse_response_fft(params: ChannelParams, t_s: np.ndarray, dt_s: float = 0.25e-12,
                       n_fft: int = 1 << 16) -> np.ndarray:
    """Inverse FFT of S21(f) times the pulse spectrum, sampled at t_s (V)."""
    f_hz = np.fft.rfftfreq(n_fft, dt_s)
    spectrum = model_s21(f_hz, params) * pulse_spectrum(f_hz)
    y = np.fft.irfft(spectrum, n_fft) / dt_s
    return np.interp(t_s, np.arange(n_fft) * dt_s, y)


# --------------------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m tl.channel",
        description="Generate the channel subcircuit from its parameter file.")
    parser.add_argument("--check", action="store_true",
                        help="compare the generated text with NETLIST; exit 1 if it differs")
    parser.add_argument("--coupled", action="store_true",
                        help="the coupled form (subcircuit channel_xt; needs [coupling])")
    parser.add_argument("params", help="parameter file (TOML)")
    parser.add_argument("netlist", help="subcircuit file to write or check")
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        write = coupled_netlist_text if args.coupled else netlist_text
        text = write(params, _repo_relative(args.params), _repo_relative(args.netlist))
    except ParamError as err:
        print(f"tl.channel: {args.params}: {err}", file=sys.stderr)
        return 2
    out = Path(args.netlist)
    if args.check:
        try:
            current = out.read_bytes()
        except OSError as err:
            print(f"tl.channel: --check: cannot read {args.netlist}: {err}", file=sys.stderr)
            return 1
        if current != text.encode("utf-8"):
            print(f"tl.channel: --check: {args.netlist} differs from what {args.params} "
                  "generates; regenerate it", file=sys.stderr)
            return 1
        print(f"{args.netlist} is up to date")
        return 0
    out.write_bytes(text.encode("utf-8"))
    print(f"wrote {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
