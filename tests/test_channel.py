"""Tests of the channel generator (tl.channel) and its generated netlist.

The ngspice runs (`ngspice -b`, one at a time) simulate the generated subcircuit, which has
only ideal R, L, C and T elements, so they need no kit models. The generator's own S21 is an
ABCD product written in numpy; the target trace is also built with scikit-rf's
DefinedGammaZ0 as an independent check of the ABCD algebra.
"""

from __future__ import annotations

import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import channel as bch   # the ngspice runs (a test without ngspice fails)
from tl import channel as ch

REPO = Path(__file__).resolve().parent.parent
PARAMS = REPO / "channel" / "params.toml"
NETLIST = REPO / "channel" / "channel.spice"
CASES = REPO / "tests" / "cases"
F_NYQUIST_HZ = 5.12e9  # Nyquist frequency of 10.24 GBd (Hz)
NP_TO_DB = 20 / math.log(10)  # 8.686 dB per neper

# The specification's channel paragraph: 7 dB of loss at 5.12 GHz; the accepted band.
LOSS_TARGET_DB = 7.0
LOSS_TOL_DB = 0.3

def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tl.channel", *args], cwd=REPO,
                          capture_output=True, text=True, check=False)


@pytest.fixture(scope="module")
def params() -> ch.ChannelParams:
    return ch.load_params(PARAMS)


@pytest.fixture(scope="module")
def netlist_copy(tmp_path_factory) -> Path:
    """The committed netlist, copied to a scratch folder for ngspice."""
    work = tmp_path_factory.mktemp("channel_netlist")
    dst = work / "channel.spice"
    shutil.copyfile(NETLIST, dst)
    return dst


# --------------------------------------------------------------------------------------
# 1. Loss at Nyquist
# --------------------------------------------------------------------------------------


def test_sdd21_at_nyquist_is_7_db(params):
    """SDD21 of the netlist (generator's ABCD) and of the target trace at 5.12 GHz."""
    f = np.array([F_NYQUIST_HZ])
    model_loss_db = -ch.db(ch.model_s21(f, params))[0]
    target_loss_db = -ch.db(ch.target_s21(f, params))[0]
    assert abs(model_loss_db - LOSS_TARGET_DB) <= LOSS_TOL_DB, model_loss_db
    assert abs(target_loss_db - LOSS_TARGET_DB) <= LOSS_TOL_DB, target_loss_db


def test_total_delay_in_budget(params):
    """Phase delay at 5.12 GHz: about 0.6 to 0.7 ns, never above 0.8 ns (lane cost)."""
    f = np.linspace(1e6, F_NYQUIST_HZ, 4001)
    phase = np.unwrap(np.angle(ch.model_s21(f, params)))
    delay = -phase[-1] / (2 * np.pi * F_NYQUIST_HZ)
    assert 0.6e-9 <= delay <= 0.72e-9, delay
    assert delay < 0.8e-9


def test_ladder_follows_target_trace(params):
    """The ladder + T line + connector against the distributed target: the price of taking
    the delay out of the ladder and of the branch fits (0.15 dB seen; 0.2 dB allowed to
    10 GHz, 0.3 dB to 20 GHz)."""
    f = np.linspace(1e7, 2e10, 2000)
    err_db = np.abs(ch.db(ch.model_s21(f, params)) - ch.db(ch.target_s21(f, params)))
    assert err_db[f <= 1e10].max() < 0.2
    assert err_db.max() < 0.3


def test_abcd_against_scikit_rf(params):
    """Own ABCD algebra against scikit-rf: the target trace through DefinedGammaZ0 and the
    model through skrf's a2s, both in 50 ohm."""
    f = np.linspace(1e7, 2e10, 200)
    own = ch.s21_from_abcd(ch.target_trace_abcd(f, params.trace), params.trace.z0_ohm)
    skrf_line = ch.target_network(f, params).s[:, 1, 0]
    np.testing.assert_allclose(own, skrf_line, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(ch.model_network(f, params).s[:, 1, 0],
                               ch.model_s21(f, params), rtol=1e-9, atol=1e-12)


# --------------------------------------------------------------------------------------
# 2. ngspice .ac against the generator
# --------------------------------------------------------------------------------------


def test_ngspice_ac_matches_generator(params, netlist_copy):
    """Differential drive, 50 ohm a side, 50 ohm loads: within 0.2 dB (and 0.02 rad) from
    10 MHz to 10 GHz. Both describe the same circuit, so the error is ngspice's numerics."""
    ac = bch.run_ac(netlist_copy, netlist_copy.parent, 1e7, 1e10, 20)
    assert ac.f_hz[0] == pytest.approx(1e7) and ac.f_hz[-1] == pytest.approx(1e10)
    gen = ch.model_s21(ac.f_hz, params)
    err_db = np.abs(ch.db(ac.sdd21) - ch.db(gen))
    assert err_db.max() < 0.2, err_db.max()
    assert np.abs(np.angle(ac.sdd21 / gen)).max() < 0.02
    # Known answer: the loss at 5.12 GHz seen by ngspice is the 7 dB of the specification.
    ngspice_loss_db = -np.interp(F_NYQUIST_HZ, ac.f_hz, ch.db(ac.sdd21))
    assert abs(ngspice_loss_db - LOSS_TARGET_DB) <= LOSS_TOL_DB


# --------------------------------------------------------------------------------------
# 3. 1-UI pulse response: ngspice transient against an inverse FFT of S21 x pulse
# --------------------------------------------------------------------------------------


def _peak(t_s: np.ndarray, v: np.ndarray) -> tuple[float, float]:
    """Peak time and value, refined by a parabola through the three highest samples."""
    i = int(np.argmax(v))
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    dt = t_s[i + 1] - t_s[i]
    return float(t_s[i] + shift * dt), float(y1 - 0.25 * (y0 - y2) * shift)


def test_pulse_response_matches_fft(params, netlist_copy):
    """Tolerances and their reasons:
    - peak within 3 %: ngspice's trapezoidal integration at a 1 ps step and the PWL edge
      against an exact spectrum (0.1 % seen);
    - cursors (peak time + n UI, n = -2 .. 10) within 3 mV per V: the same, plus the FFT's
      periodic window (16 ns) (about 1 mV seen);
    - peak time within 2 ps, both measured from the pulse centre less the channel's phase
      delay at 5.12 GHz: the 1 ps output grid, refined by a parabola.
    """
    pulse = bch.run_pulse(netlist_copy, netlist_copy.parent, t_stop_s=4e-9, t_step_s=1e-12)
    fft_v = ch.pulse_response_fft(params, pulse.t_s)
    t_sim, v_sim = _peak(pulse.t_s, pulse.v_diff)
    t_fft, v_fft = _peak(pulse.t_s, fft_v)
    # Known delay: pulse centre plus the model's phase delay at 5.12 GHz.
    f = np.linspace(1e6, F_NYQUIST_HZ, 4001)
    delay = -np.unwrap(np.angle(ch.model_s21(f, params)))[-1] / (2 * np.pi * F_NYQUIST_HZ)
    centre = ch.PULSE_T0_S + ch.PULSE_EDGE_S / 2 + ch.UI_S / 2
    assert abs((t_sim - centre - delay) - (t_fft - centre - delay)) < 2e-12
    assert abs(t_sim - centre - delay) < 20e-12  # the peak sits near the phase delay
    assert abs(v_sim - v_fft) < 0.03 * v_fft
    cursors = t_fft + ch.UI_S * np.arange(-2, 11)
    sim_c = np.interp(cursors, pulse.t_s, pulse.v_diff)
    fft_c = np.interp(cursors, pulse.t_s, fft_v)
    assert np.abs(sim_c - fft_c).max() < 3e-3, np.abs(sim_c - fft_c).max()
    # Known answers: a 7 dB channel spreads a 1-UI pulse, so the peak is well below the 1 V
    # sent and above the Nyquist-loss amplitude (0.45); the main cursor dominates.
    assert 0.45 < v_fft < 0.95
    assert fft_c[2] > 2 * max(fft_c[1], fft_c[3])


# --------------------------------------------------------------------------------------
# 4. --check
# --------------------------------------------------------------------------------------


def test_committed_netlist_is_up_to_date():
    res = run_cli("--check", "channel/params.toml", "channel/channel.spice")
    assert res.returncode == 0, res.stderr


def test_check_detects_a_changed_netlist(tmp_path):
    fresh = tmp_path / "channel.spice"
    assert run_cli("channel/params.toml", str(fresh)).returncode == 0
    assert run_cli("--check", "channel/params.toml", str(fresh)).returncode == 0
    text = fresh.read_text(encoding="utf-8")
    # One element value changed in its third digit: a small edit that must be caught.
    new_text, count = re.subn(r"^(rp0 in_p p0s0 )(\S+)$", r"\g<1>0.0701", text, count=1,
                              flags=re.M)
    assert count == 1 and new_text != text
    changed = tmp_path / "changed" / "channel.spice"
    changed.parent.mkdir()
    changed.write_text(new_text, encoding="utf-8")
    res = run_cli("--check", "channel/params.toml", str(changed))
    assert res.returncode != 0
    assert "differs" in res.stderr
    missing = run_cli("--check", "channel/params.toml", str(tmp_path / "none.spice"))
    assert missing.returncode != 0 and "cannot read" in missing.stderr


def test_netlist_header_and_interface():
    lines = NETLIST.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("* Generated by `python -m tl.channel channel/params.toml "
                               "channel/channel.spice` from channel/params.toml")
    assert ".subckt channel in_p in_n out_p out_n" in lines
    assert lines[-1] == ".ends channel"
    text = "\n".join(lines)
    for forbidden in ("/work", "/tmp", "/root", "/opt"):
        assert forbidden not in text
    # Only ideal R, L, C and T elements: no kit models, no sources.
    body = lines[lines.index(".subckt channel in_p in_n out_p out_n") + 1:-1]
    kinds = {ln[0] for ln in body if ln and not ln.startswith("*")}
    assert kinds <= {"r", "l", "c", "t"}


# --------------------------------------------------------------------------------------
# 5. Garbled parameter files
# --------------------------------------------------------------------------------------

GARBLED = sorted(CASES.glob("channel_garbled*.toml"))


def test_garbled_cases_exist():
    assert len(GARBLED) >= 5


@pytest.mark.parametrize("case", GARBLED, ids=[p.stem for p in GARBLED])
def test_garbled_parameters_fail(case, tmp_path):
    """Each case's second line says the message it must give."""
    expect = case.read_text(encoding="utf-8").splitlines()[1]
    assert expect.startswith("# expect: ")
    out = tmp_path / "channel.spice"
    res = run_cli(str(case), str(out))
    assert res.returncode != 0
    assert expect.removeprefix("# expect: ") in res.stderr, res.stderr
    assert not out.exists()
    with pytest.raises(ch.ParamError):
        ch.load_params(case)


def test_missing_parameter_file_fails(tmp_path):
    res = run_cli(str(tmp_path / "absent.toml"), str(tmp_path / "x.spice"))
    assert res.returncode != 0 and "cannot read" in res.stderr


# --------------------------------------------------------------------------------------
# 6. Known answers that catch a factor of 2 or a sign in the loss terms
# --------------------------------------------------------------------------------------


def _trace_loss_db(trace: ch.TraceParams, f_hz: float) -> float:
    """Loss of the distributed trace alone in its own Z0 (dB)."""
    abcd = ch.target_trace_abcd(np.array([f_hz]), trace)
    return float(-ch.db(ch.s21_from_abcd(abcd, trace.z0_ohm))[0])


def _closed_form_db(trace: ch.TraceParams, f_hz: float) -> tuple[float, float]:
    """Low-loss line, typed from the textbook: conductor R / (2 Z), dielectric
    pi f sqrt(er) tan(delta) / c0, both in Np/m, times length (dB). Z = Z0 sqrt(1 + Li/L')
    takes in the internal inductance Li = Rs sqrt(f) / omega (about 2.5 % at 5.12 GHz)."""
    omega = 2 * math.pi * f_hz
    x_int = trace.rs_ohm_per_m_rthz * math.sqrt(f_hz)
    r = trace.rdc_ohm_per_m + x_int
    l_ext = trace.z0_ohm * math.sqrt(trace.er_eff) / 2.99792458e8
    z = trace.z0_ohm * math.sqrt(1 + x_int / (omega * l_ext))
    length = trace.length_mm * 1e-3
    cond = NP_TO_DB * length * r / (2 * z)
    diel = (NP_TO_DB * length * math.pi * f_hz * math.sqrt(trace.er_eff) * trace.tan_delta
            / 2.99792458e8)
    return cond, diel


def test_loss_terms_match_closed_form(params):
    """Each term alone, and both, against the closed form within 1 % at 5.12 GHz: a factor
    of 2 in either term, or a sign between them, misses by far more."""
    tr = params.trace
    cond, diel = _closed_form_db(tr, F_NYQUIST_HZ)
    only_cond = dataclasses.replace(tr, tan_delta=0.0)
    only_diel = dataclasses.replace(tr, rdc_ohm_per_m=0.0, rs_ohm_per_m_rthz=0.0)
    assert _trace_loss_db(only_cond, F_NYQUIST_HZ) == pytest.approx(cond, rel=0.01)
    assert _trace_loss_db(only_diel, F_NYQUIST_HZ) == pytest.approx(diel, rel=0.01)
    assert _trace_loss_db(tr, F_NYQUIST_HZ) == pytest.approx(cond + diel, rel=0.01)


def test_twice_the_length_is_twice_the_db(params):
    """Known answer: dB scale with length (target and ladder model alike)."""
    tr = params.trace
    double = dataclasses.replace(tr, length_mm=2 * tr.length_mm)
    assert _trace_loss_db(double, F_NYQUIST_HZ) == pytest.approx(
        2 * _trace_loss_db(tr, F_NYQUIST_HZ), rel=0.02)
    f = np.array([F_NYQUIST_HZ])
    p2 = dataclasses.replace(params, trace=double)
    # The ladder of twice the length (same sections and k): twice the trace loss; the
    # connector's mismatch loss (< 0.1 dB) is in both.
    one = -ch.db(ch.model_s21(f, params))[0]
    two = -ch.db(ch.model_s21(f, p2))[0]
    assert two == pytest.approx(2 * one, rel=0.04)


def test_frequency_laws_of_the_ladder(params):
    """Skin loss goes as sqrt(f), dielectric loss as f: from 1.28 to 5.12 GHz (4 x) the
    ladder's skin-only loss doubles and its dielectric-only loss quadruples. A wrong
    exponent gives 4 or 2 instead. Tolerance 10 %: with the delay taken out of the
    ladder, the branches' internal inductance shifts its impedance by 1/k more than the
    trace's, which costs the skin-only ladder 7 % of its loss at 1.28 GHz (2.03 against
    2.18 dB seen; with both loss terms the shifts partly cancel)."""
    tr = params.trace
    f = np.array([1.28e9, 5.12e9])
    skin = dataclasses.replace(params, trace=dataclasses.replace(tr, tan_delta=0.0,
                                                                 rdc_ohm_per_m=0.0))
    diel = dataclasses.replace(params, trace=dataclasses.replace(tr, rdc_ohm_per_m=0.0,
                                                                 rs_ohm_per_m_rthz=0.0))
    # Connector left out: its lossless mismatch would add a frequency-dependent term.
    def ladder_loss(p):
        el = ch.ladder_elements(p)
        return -ch.db(ch.s21_from_abcd(ch.ladder_abcd(f, el), tr.z0_ohm))
    s = ladder_loss(skin)
    d = ladder_loss(diel)
    assert s[1] / s[0] == pytest.approx(2.0, rel=0.10)
    assert d[1] / d[0] == pytest.approx(4.0, rel=0.10)
    # And each matches its closed form at 5.12 GHz within 5 % (3 % and 2 % seen).
    _, die = _closed_form_db(tr, F_NYQUIST_HZ)
    cond_skin_only, _ = _closed_form_db(skin.trace, F_NYQUIST_HZ)
    assert s[1] == pytest.approx(cond_skin_only, rel=0.05)
    assert d[1] == pytest.approx(die, rel=0.05)


def test_branch_fits_follow_their_laws(params):
    """Per length: Re(sum of skin branches) = Rs sqrt(f) and Re(dielectric branches) =
    omega C' tan(delta) within 4 % and 1 % over 100 MHz .. 20 GHz."""
    tr, lad = params.trace, params.ladder
    f = np.logspace(8, math.log10(2e10), 50)
    skin = ch.fit_skin_branches(tr, lad)
    diel = ch.fit_dielectric_branches(tr, lad)
    z = ch._branch_basis(f, skin.tau_s) @ skin.weight
    y = ch._branch_basis(f, diel.tau_s) @ diel.weight
    np.testing.assert_allclose(z.real, tr.rs_ohm_per_m_rthz * np.sqrt(f), rtol=0.04)
    np.testing.assert_allclose(z.imag, tr.rs_ohm_per_m_rthz * np.sqrt(f), rtol=0.04)
    np.testing.assert_allclose(y.real, 2 * np.pi * f * ch.c_f_per_m(tr) * tr.tan_delta,
                               rtol=0.01)
