"""Tests of the coupled channel (tl.channel's coupled form, channel/channel_xt.spice).

The ngspice runs (`ngspice -b`, one at a time, through benches/channel.py) simulate the
generated subcircuit, which has only ideal R, L, C, K, T elements and linear controlled
sources, so they need no kit models. The generator's own transfers are ABCD products of the
even and odd modes written in numpy (tl.channel.coupled_transfers).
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
NETLIST = REPO / "channel" / "channel_xt.spice"
CASES = REPO / "tests" / "cases"
F_NYQUIST_HZ = 5.12e9

# The sizing: FEXT about -30 dB, NEXT about -35 dB at 5.12 GHz; the victim's SDD21
# 7.0 dB within 0.3 dB.
FEXT_TARGET_DB = -30.0
NEXT_TARGET_DB = -35.0
SIZING_TOL_DB = 0.5
LOSS_TARGET_DB = 7.0
LOSS_TOL_DB = 0.3


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "tl.channel", *args], cwd=REPO,
                          capture_output=True, text=True, check=False)


def with_coupling(params: ch.ChannelParams, kl: float, kc: float) -> ch.ChannelParams:
    return dataclasses.replace(params, coupling=ch.CouplingParams(lm_over_l=kl, cm_over_c=kc))


def max_singular_value(s: np.ndarray) -> float:
    """Largest singular value of S over all frequencies (passive: <= 1)."""
    return float(np.linalg.svd(s, compute_uv=False).max())


def reciprocity_error(s: np.ndarray) -> float:
    """Largest |S_ij - S_ji| over all frequencies (reciprocal: 0)."""
    return float(np.abs(s - np.swapaxes(s, -1, -2)).max())


@pytest.fixture(scope="module")
def params() -> ch.ChannelParams:
    return ch.load_params(PARAMS)


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    """The committed coupled netlist, copied to a scratch folder for ngspice."""
    folder = tmp_path_factory.mktemp("channel_xt")
    shutil.copyfile(NETLIST, folder / "channel_xt.spice")
    return folder


# --------------------------------------------------------------------------------------
# 1. Sizing and known answers from the generator's equations
# --------------------------------------------------------------------------------------


def test_sizing_at_nyquist(params):
    """FEXT -30 dB at 5.12 GHz, NEXT -35 dB (its power over one ripple period, as
    params.toml sizes it), the victim's SDD21 7.0 dB within 0.3 dB."""
    fig = ch.coupled_figures(params)
    assert abs(-fig.sdd21_db - LOSS_TARGET_DB) <= LOSS_TOL_DB, fig
    assert abs(fig.fext_db - FEXT_TARGET_DB) <= SIZING_TOL_DB, fig
    assert abs(fig.next_ripple_db - NEXT_TARGET_DB) <= SIZING_TOL_DB, fig
    # The point value at 5.12 GHz sits near a ripple minimum (-38.7 dB seen); it is below
    # the mean, never more than 6 dB away from it.
    assert fig.next_db < fig.next_ripple_db < fig.next_db + 6


def test_weak_coupling_closed_forms(params):
    """Weak coupling, matched: differential NEXT about (kl + kc) / 8 (one trace of each pair
    couples: half the drive, half the pick-up, of the single-ended (kl + kc) / 4) and
    differential FEXT about w T (kl - kc) |SDD21| / 4. Within 1.5 dB: a factor of 2 (6 dB)
    misses. Then unequal couplings in both orders: swapping kl and kc keeps NEXT and flips
    FEXT's sign."""
    cpl = params.coupling
    kl, kc = cpl.lm_over_l, cpl.cm_over_c
    fig = ch.coupled_figures(params)
    assert fig.next_ripple_db == pytest.approx(ch.db(np.array([(kl + kc) / 8]))[0], abs=1.5)
    w_t = 2 * math.pi * F_NYQUIST_HZ * ch.total_delay_s(params)
    fext_closed = w_t * (kl - kc) * 10 ** (fig.sdd21_db / 20) / 4
    assert fig.fext_db == pytest.approx(ch.db(np.array([fext_closed]))[0], abs=1.5)

    # kl > kc (inductive ahead): the even mode is slower, FEXT / SDD21 is +j (w dT / 4).
    # At 2 GHz: below that, with kl - kc a fifth of kl + kc, the second-order terms (the
    # modes' unequal attenuation and their reflections at the 42 ohm connector) are as
    # large as the first-order one (0.23 and 0.16 rad off +-90 degrees seen at 2 GHz, the
    # magnitudes 0.95 and 1.14 of the closed form).
    f = np.array([2e9])
    t = ch.coupled_transfers(f, params)
    swapped = ch.coupled_transfers(f, with_coupling(params, kc, kl))
    ratio, ratio_sw = (t.fext / t.sdd21)[0], (swapped.fext / swapped.sdd21)[0]
    closed = w_t * f[0] / F_NYQUIST_HZ * (kl - kc) / 4
    assert np.angle(ratio) == pytest.approx(math.pi / 2, abs=0.4)
    assert np.angle(ratio_sw) == pytest.approx(-math.pi / 2, abs=0.4)
    assert abs(ratio) == pytest.approx(closed, rel=0.25)
    assert abs(ratio_sw) == pytest.approx(closed, rel=0.25)
    assert abs(swapped.next[0]) == pytest.approx(abs(t.next[0]), rel=0.1)


def test_each_coupling_term_has_its_sign(params):
    """Single-ended far-end crosstalk of the victim's n trace from the aggressor's p trace:
    capacitive coupling alone gives +j w T kc / 2 S21, inductive alone -j w T kl / 2 S21
    (the textbook's forward coupling); each within 15 % at 0.5 GHz. A swapped sign or a
    factor of 2 misses."""
    f = np.array([0.5e9])
    w_t = 2 * math.pi * f[0] * ch.total_delay_s(params)
    s21 = ch.model_s21(f, params)[0]
    for kl, kc, sign in ((0.0, 0.06, +1), (0.06, 0.0, -1)):
        s = ch.coupled_s(f, with_coupling(params, kl, kc))[0]
        fext_se = s[5, 2]   # vout_n from ain_p
        expect = sign * 1j * w_t * max(kl, kc) / 2 * s21
        assert abs(fext_se - expect) < 0.15 * abs(expect), (fext_se, expect)
        # Near end, single-ended: the backward coupling (kl + kc) / 4 is positive for both.
        near = ch.coupled_s(np.array([0.02e9]), with_coupling(params, kl, kc))[0, 1, 2]
        assert near.imag > 0


def test_zero_coupling_is_the_uncoupled_channel(params):
    """Generator: with kl = kc = 0 the victim's SDD21 is the uncoupled channel's S21 and
    FEXT and NEXT are exactly zero."""
    f = np.linspace(1e7, 2e10, 400)
    t = ch.coupled_transfers(f, with_coupling(params, 0.0, 0.0))
    np.testing.assert_allclose(t.sdd21, ch.model_s21(f, params), rtol=1e-12, atol=0)
    assert np.all(t.fext == 0) and np.all(t.next == 0)


def test_generator_is_passive_and_reciprocal(params):
    f = np.logspace(7, math.log10(4e10), 300)
    s = ch.coupled_s(f, params)
    assert max_singular_value(s) <= 1 + 1e-12
    assert reciprocity_error(s) < 1e-12


def test_passivity_and_reciprocity_measures_catch_planted_faults():
    """The two measures on planted 2-ports: a thru of gain 1.01 is active; one of S21 0.5,
    S12 0.4 is not reciprocal; a matched attenuator of 0.5 is both passive and reciprocal.
    Unequal values in both orders."""
    att = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    gain = np.array([[[0, 1.01], [0.2, 0]]], dtype=complex)
    gain_rev = np.swapaxes(gain, 1, 2)
    skew = np.array([[[0, 0.4], [0.5, 0]]], dtype=complex)
    assert max_singular_value(att) == pytest.approx(0.5)
    assert max_singular_value(gain) == pytest.approx(1.01)
    assert max_singular_value(gain_rev) == pytest.approx(1.01)
    assert reciprocity_error(att) == 0
    assert reciprocity_error(skew) == pytest.approx(0.1)
    assert reciprocity_error(np.swapaxes(skew, 1, 2)) == pytest.approx(0.1)


# --------------------------------------------------------------------------------------
# 2. ngspice .ac of the netlist against the generator
# --------------------------------------------------------------------------------------


def test_ngspice_fext_next_at_nyquist(params, work):
    """FEXT, NEXT and SDD21 of the committed netlist at 5.12 GHz (11 points, 4.62 to
    5.62 GHz, the middle one 5.12 GHz) within 0.02 dB and 0.005 rad of the generator; both
    describe one circuit, so the difference is ngspice's numerics and the netlist's 6
    printed digits (0.001 dB seen)."""
    ac = bch.run_ac_coupled(work / "channel_xt.spice", work, 4.62e9, 5.62e9, 11, "lin")
    i = int(np.argmin(np.abs(ac.f_hz - F_NYQUIST_HZ)))
    assert ac.f_hz[i] == pytest.approx(F_NYQUIST_HZ)
    gen = ch.coupled_transfers(ac.f_hz, params)
    for name in ("sdd21", "fext", "next"):
        sim, eq = getattr(ac, name), getattr(gen, name)
        assert abs(ch.db(sim[i]) - ch.db(eq[i])) < 0.02, name
        assert abs(np.angle(sim[i] / eq[i])) < 0.005, name
    # Known answers at 5.12 GHz, from ngspice: the sizing's FEXT and the victim's 7 dB.
    assert abs(ch.db(ac.fext[i]) - FEXT_TARGET_DB) <= SIZING_TOL_DB
    assert abs(-ch.db(ac.sdd21[i]) - LOSS_TARGET_DB) <= LOSS_TOL_DB
    assert -45 < ch.db(ac.next[i]) < -30


def test_planted_sign_error_is_caught(params, tmp_path):
    """A planted fault in a copy of the netlist: one F source of the far-end odd-mode
    transformation with its sign flipped. The comparison of the test above must see it
    (FEXT off by more than 10 dB at 5.12 GHz: 16 dB seen)."""
    text = NETLIST.read_text(encoding="utf-8")
    bad, count = re.subn(r"^fxo2b 0 xo2 vxb2 -0\.5$", "fxo2b 0 xo2 vxb2 0.5", text,
                         flags=re.M)
    assert count == 1
    (tmp_path / "channel_xt.spice").write_text(bad, encoding="utf-8")
    ac = bch.run_ac_coupled(tmp_path / "channel_xt.spice", tmp_path, 4.62e9, 5.62e9, 11, "lin")
    i = int(np.argmin(np.abs(ac.f_hz - F_NYQUIST_HZ)))
    gen = ch.coupled_transfers(ac.f_hz, params)
    assert abs(ch.db(ac.fext[i]) - ch.db(gen.fext[i])) > 10


def test_ngspice_ac_over_the_band(params, work):
    """10 MHz to 20 GHz, 20 a decade: SDD21 within 0.02 dB, FEXT and NEXT within 0.05 dB
    of the generator wherever they are above -60 dB (NEXT's ripple nulls are deeper)."""
    ac = bch.run_ac_coupled(work / "channel_xt.spice", work, 1e7, 2e10, 20)
    gen = ch.coupled_transfers(ac.f_hz, params)
    assert np.abs(ch.db(ac.sdd21) - ch.db(gen.sdd21)).max() < 0.02
    for name in ("fext", "next"):
        sim, eq = getattr(ac, name), getattr(gen, name)
        keep = ch.db(eq) > -60
        assert keep.sum() > 30, name
        assert np.abs(ch.db(sim[keep]) - ch.db(eq[keep])).max() < 0.05, name


def test_ngspice_zero_coupling_gives_the_uncoupled_channel(params, tmp_path):
    """The coupled netlist written with kl = kc = 0 has no K and no mutual capacitor; its
    victim SDD21 from ngspice equals that of channel/channel.spice to the printed digit
    (relative 1e-9, and the loss printed to 0.01 dB the same at 5.12 GHz), and its FEXT and
    NEXT are zero."""
    zero = with_coupling(params, 0.0, 0.0)
    text = ch.coupled_netlist_text(zero, "channel/params.toml", "channel_xt.spice")
    assert not re.search(r"^(k|cx)", text, flags=re.M)
    (tmp_path / "channel_xt.spice").write_text(text, encoding="utf-8")
    shutil.copyfile(REPO / "channel" / "channel.spice", tmp_path / "channel.spice")
    f0, f1, n = 4.62e9, 5.62e9, 11
    xt = bch.run_ac_coupled(tmp_path / "channel_xt.spice", tmp_path, f0, f1, n, "lin")
    alone = bch.run_ac(tmp_path / "channel.spice", tmp_path, f0, f1, n, "lin")
    np.testing.assert_allclose(xt.f_hz, alone.f_hz, rtol=1e-12)
    np.testing.assert_allclose(xt.sdd21, alone.sdd21, rtol=1e-9, atol=1e-12)
    i = int(np.argmin(np.abs(xt.f_hz - F_NYQUIST_HZ)))
    assert f"{-ch.db(xt.sdd21[i]):.2f}" == f"{-ch.db(alone.sdd21[i]):.2f}"
    assert np.abs(xt.fext).max() < 1e-12 and np.abs(xt.next).max() < 1e-12


def test_ngspice_s_matrix_passive_reciprocal(params, work):
    """The netlist's 8-port single-ended S from ngspice (10 MHz to 20 GHz, 10 a decade):
    no singular value above 1 + 1e-5 (0.99 seen; 1e-5 for ngspice's numerics, 2e-6 seen
    against the generator), reciprocal within 1e-5, and within 1e-4 of the generator's."""
    res = bch.run_s_coupled(work / "channel_xt.spice", work, 1e7, 2e10, 10)
    assert res.s.shape == (res.f_hz.size, 8, 8) and res.f_hz.size > 30
    assert max_singular_value(res.s) <= 1 + 1e-5
    assert reciprocity_error(res.s) < 1e-5
    assert np.abs(res.s - ch.coupled_s(res.f_hz, params)).max() < 1e-4
    # Known answers: the uncoupled traces vp and an do not see the aggressor or the victim.
    assert np.abs(res.s[:, 0, 2]).max() < 1e-9 and np.abs(res.s[:, 4, 3]).max() < 1e-9
    # and the crosstalk is there: FEXT single-ended (vout_n from ain_p) above -40 dB at 5 GHz.
    i = int(np.argmin(np.abs(res.f_hz - 5e9)))
    assert ch.db(res.s[i, 5, 2]) > -40


# --------------------------------------------------------------------------------------
# 3. The generated file, --check, garbled parameters
# --------------------------------------------------------------------------------------


def test_committed_netlist_is_up_to_date():
    res = run_cli("--check", "--coupled", "channel/params.toml", "channel/channel_xt.spice")
    assert res.returncode == 0, res.stderr


def test_check_detects_a_changed_coupled_netlist(tmp_path):
    fresh = tmp_path / "channel_xt.spice"
    assert run_cli("--coupled", "channel/params.toml", str(fresh)).returncode == 0
    text = fresh.read_text(encoding="utf-8")
    new_text, count = re.subn(r"^(kx0 lvn0 lap0 )(\S+)$", r"\g<1>0.155", text, count=1,
                              flags=re.M)
    assert count == 1 and new_text != text
    changed = tmp_path / "changed" / "channel_xt.spice"
    changed.parent.mkdir()
    changed.write_text(new_text, encoding="utf-8")
    res = run_cli("--check", "--coupled", "channel/params.toml", str(changed))
    assert res.returncode != 0 and "differs" in res.stderr
    # The uncoupled text is not the coupled one: --check without --coupled fails on it.
    res = run_cli("--check", "channel/params.toml", str(fresh))
    assert res.returncode != 0


def test_netlist_header_and_interface():
    lines = NETLIST.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("* Generated by `python -m tl.channel --coupled "
                               "channel/params.toml channel/channel_xt.spice` from "
                               "channel/params.toml")
    head = ".subckt channel_xt vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n"
    assert head in lines and lines[-1] == ".ends channel_xt"
    assert ch.coupled_netlist_path() == NETLIST
    text = "\n".join(lines)
    for forbidden in ("/work", "/tmp", "/root", "/opt"):
        assert forbidden not in text
    body = [ln for ln in lines[lines.index(head) + 1:-1] if ln and not ln.startswith("*")]
    kinds = {ln[0] for ln in body}
    assert kinds <= {"r", "l", "c", "t", "k", "v", "e", "f"}
    # Independent sources: only the 0 V current senses of the modal transformations.
    assert all(ln.split()[3] == "0" for ln in body if ln[0] == "v")
    # What the coupling adds over four uncoupled traces (a long transient carries it):
    # 20 + 4 K on the ladder and connector, 21 + 2 mutual capacitors, 2 sets of 10
    # controlled sources, one more T line.
    assert sum(ln[0] == "k" for ln in body) == 24
    assert sum(ln.startswith("cx") for ln in body) == 23
    assert sum(ln[0] in "vef" for ln in body) == 20
    assert sum(ln[0] == "t" for ln in body) == 4


def test_uncoupled_netlist_ignores_the_coupling(params):
    """channel/channel.spice does not change with [coupling]."""
    a = ch.netlist_text(params, "channel/params.toml", "channel/channel.spice")
    b = ch.netlist_text(with_coupling(params, 0.2, 0.1), "channel/params.toml",
                        "channel/channel.spice")
    assert a == b == (REPO / "channel" / "channel.spice").read_text(encoding="utf-8")


GARBLED = sorted(CASES.glob("channel_xt_garbled*.toml"))


def test_garbled_coupling_cases_exist():
    assert len(GARBLED) >= 6


@pytest.mark.parametrize("case", GARBLED, ids=[p.stem for p in GARBLED])
def test_garbled_coupling_fails(case, tmp_path):
    """Each case's second line says the message the coupled generator must give."""
    expect = case.read_text(encoding="utf-8").splitlines()[1]
    assert expect.startswith("# expect: ")
    out = tmp_path / "channel_xt.spice"
    res = run_cli("--coupled", str(case), str(out))
    assert res.returncode != 0
    assert expect.removeprefix("# expect: ") in res.stderr, res.stderr
    assert not out.exists()


def test_coupled_form_needs_the_coupling_table(tmp_path):
    """A parameter file without [coupling] still makes the uncoupled channel, but the
    coupled form fails with a message: it has no default coupling."""
    text = PARAMS.read_text(encoding="utf-8")
    cut = tmp_path / "params.toml"
    cut.write_text(text[:text.index("[coupling]")], encoding="utf-8")
    assert run_cli(str(cut), str(tmp_path / "channel.spice")).returncode == 0
    res = run_cli("--coupled", str(cut), str(tmp_path / "channel_xt.spice"))
    assert res.returncode != 0 and "missing table(s): coupling" in res.stderr
    with pytest.raises(ch.ParamError, match="coupling"):
        ch.coupled_transfers(np.array([1e9]), ch.load_params(cut))
