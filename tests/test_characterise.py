"""The characterisation's readers and measurements (tl/characterise.py) on records with a known
answer, and on garbled ngspice output, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tl import characterise as ch  # noqa: E402

UI = ch.UI_S


# ---------------------------------------------------------------- dc sweep records

def table_text(rows):
    return "\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n"


def test_read_table_reads_rows_in_order(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table_text([[0, 2.1, 2.2], [1, 2.0, 2.3], [2, 1.9, 2.4]]))
    out = ch.read_table(path, 3, 2)
    assert out.tolist() == [[2.1, 2.2], [2.0, 2.3], [1.9, 2.4]]


@pytest.mark.parametrize("text", [
    " 0 2.1 2.2\n 1 2.0\n",                       # a field missing
    " 0 2.1 2.2\n 2 2.0 2.3\n",                   # a point skipped
    " 0 2.1 2.2\n 1 2.0 nan\n",                   # not finite
    " 0 2.1 2.2\n 1 2.0 two\n",                   # not a number
    " 0 2.1 2.2\n",                               # a point missing at the end
    " 0 2.1 2.2\n 1 2.0 2.3\n 2 1.9 2.4\n",       # one point too many
    "Error: simulation interrupted\n",            # a message instead of a record
    "",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(path, 2, 2)


def test_read_table_keeps_the_whole_points_of_a_quarter_step_sweep(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table_text([[k / 4, 2.0 + k / 4, 1.0] for k in range(9)]))   # k = 0 .. 2
    assert ch.read_table(path, 3, 2, substeps=4).tolist() == [[2.0, 1.0], [3.0, 1.0], [4.0, 1.0]]
    path.write_text(table_text([[k / 4, 2.0, 1.0] for k in range(9) if k != 6]))  # a substep lost
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(path, 3, 2, substeps=4)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "absent.txt", 2, 2)


@pytest.mark.parametrize("ramp", [True, False])
def test_pwl_table_takes_each_value_at_its_index(ramp):
    vals = [0, 0, 1.2, 1.2, 0, 1.2, 1.2, 1.2]
    pts = [float(x) for x in ch.pwl_table(vals, ramp=ramp).split(",")]
    xs, ys = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(xs) > 0)                         # ngspice needs a rising abscissa
    assert np.interp(np.arange(len(vals)), xs, ys).tolist() == vals
    quarter = np.interp(np.arange(len(vals) - 1) + 0.75, xs, ys)   # just before each point
    stepped = [vals[k] for k in range(len(vals) - 1)]
    assert (quarter.tolist() == stepped) != ramp


# ---------------------------------------------------------------- transient records

def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "w.dat"
    rows = "\n".join(f"{k * 1e-12:.6e} {k * 1e-3:.6e}" for k in range(100))
    path.write_text("time v(a) v(b)\n" + rows + "\n")        # header of 3, rows of 2
    with pytest.raises(ch.CharacteriseError):
        ch.read_wrdata(path, 2)
    path.write_text("time v(a)\n" + rows + "\nsimulation aborted\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_wrdata(path, 1)
    path.write_text("time v(a)\n" + "\n".join(rows.splitlines()[:10]) + "\n")   # too short
    with pytest.raises(ch.CharacteriseError):
        ch.read_wrdata(path, 1)


def test_settle_time_of_an_exponential():
    """y = 1 - exp(-(t - t0)/tau): within tol of its final value after tau ln(1/tol)."""
    tau, t0 = 10e-9, 5e-9
    t = np.linspace(0, 200e-9, 200001)
    y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / tau))
    ts = ch.settle_time_s(t, y, t0, 200e-9, 0.005)
    assert ts == pytest.approx(tau * math.log(1 / 0.005), rel=2e-3)


def test_settle_time_that_never_settles_fails():
    t = np.linspace(0, 100e-9, 1001)
    y = t / 100e-9                                   # still moving at the end
    with pytest.raises(ch.CharacteriseError):
        ch.settle_time_s(t, y, 0.0, 100e-9, 1e-4)


# ---------------------------------------------------------------- mux timing

def mux_record(bits, t_mux, lag, delay_of):
    """A differential output that crosses zero at t_mux + (n + lag) UI + delay_of(n, rising)."""
    t = np.arange(0, t_mux + (len(bits) + 3) * UI, 0.25e-12)
    y = np.full(t.size, 0.3 if bits[0] else -0.3)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tc = t_mux + (n + lag) * UI + delay_of(n, bits[n] == 1)
            y = np.where(t >= tc - 0.5e-12, 0.3 if bits[n] else -0.3, y)
            edge = np.abs(t - tc) < 10e-12                       # a 20 ps linear edge
            s = (t[edge] - tc) / 10e-12
            y[edge] = 0.3 * s if bits[n] else -0.3 * s
    return t, y


def test_mux_timing_recovers_each_slot_and_direction():
    bits = ch.mux_bits(48)
    t_mux = 1e-9
    main_d = lambda n, rise: (8e-12 if rise else 12e-12) + (n % 4) * 1e-12
    tap_d = lambda n, rise: 15e-12
    t, ym = mux_record(bits, t_mux, 0, main_d)
    _, yt = mux_record(bits, t_mux, 1, tap_d)
    mt = ch.mux_timing(np.column_stack([t, ym, yt]), bits, t_mux)
    mean_main = np.mean([main_d(n, bits[n] == 1) for n in range(1, 48)
                         if bits[n] != bits[n - 1] and n >= ch.MUX_SKIP_UI])
    for j in range(4):
        assert mt.main_delay_ps[j][0] == pytest.approx((8e-12 + j * 1e-12 - mean_main) * 1e12, abs=0.05)
        assert mt.main_delay_ps[j][1] == pytest.approx((12e-12 + j * 1e-12 - mean_main) * 1e12, abs=0.05)
        assert mt.tap_delay_ps[j][0] == pytest.approx((15e-12 - mean_main) * 1e12, abs=0.05)
    assert mt.dj_pp_ps == pytest.approx(15.0 - 8.0, abs=0.05)


def test_mux_timing_with_a_missing_transition_fails():
    bits = ch.mux_bits(48)
    t, ym = mux_record(bits, 1e-9, 0, lambda n, r: 10e-12)
    wrong = list(bits)
    wrong[30] = 1 - wrong[30]                    # the record does not carry what was sent
    _, yt = mux_record(bits, 1e-9, 1, lambda n, r: 10e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.mux_timing(np.column_stack([t, ym, yt]), wrong, 1e-9)


def test_mux_bits_change_in_every_slot_both_ways():
    bits = ch.mux_bits(ch.MUX_SYMBOLS)
    seen = {(n % 4, bits[n]) for n in range(ch.MUX_SKIP_UI, len(bits)) if bits[n] != bits[n - 1]}
    assert len(seen) == 8


# ---------------------------------------------------------------- noise record

def test_read_noise_reads_four_levels(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("".join(f"@level {L}\n{2.0e-4 + L * 1e-5:.6e}\n" for L in range(4)))
    assert ch.read_noise(path) == pytest.approx([2.0e-4, 2.1e-4, 2.2e-4, 2.3e-4])


@pytest.mark.parametrize("text", [
    "@level 0\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n",            # a level missing
    "@level 0\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n@level 3\n0\n",  # zero noise
    "@level 0\n2e-4\n2e-4\n@level 1\n2e-4\n@level 2\n2e-4\n@level 3\n2e-4\n",  # twice
    "@level 0\nWarning: vector onoise_total is not available\n",
    "",
])
def test_read_noise_garbled_fails(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.read_noise(path)


# ---------------------------------------------------------------- static tables

def synthetic_static(pts, vcc=2.5):
    """pad_p = vcc - 2 mV x mc x (L < 2) - 1 mV x lc x (L even) - 0.5 mV x z: exactly additive."""
    rec = []
    for p in pts:
        L, c = p.level, p.codes
        v = vcc - 2e-3 * c.mc * (L < 2) - 1e-3 * c.lc * (L % 2 == 0) - 0.5e-3 * c.z
        rec.append([v, vcc - 0.1, 0.01 * L, -0.01 * L])
    return np.array(rec)


def test_static_tables_of_an_additive_circuit():
    pts = ch.static_points(ch.DESIGN_CODES)
    st = ch.static_tables(pts, synthetic_static(pts), 2.5)
    assert st.additive_error_v == pytest.approx(0.0, abs=1e-12)
    assert st.pad_p_mc_v[0][10] == pytest.approx(2.5 - 2e-3 * 10 - 1e-3 * 32 - 0.5e-3 * 16)
    assert st.pad_p_lc_v[3][5] == pytest.approx(2.5 - 0.5e-3 * 16)
    assert st.pad_p_z_v[1][31] == pytest.approx(2.5 - 2e-3 * 32 - 0.5e-3 * 31)
    assert st.far_levels_v == pytest.approx([0.0, 0.02, 0.04, 0.06])


def test_static_tables_with_sweeps_that_disagree_fail():
    pts = ch.static_points(ch.DESIGN_CODES)
    rec = synthetic_static(pts)
    k = next(i for i, p in enumerate(pts) if p.tag == "lc" and p.codes.lc == 32 and p.level == 2)
    rec[k, 0] += 0.01                       # the same circuit read 10 mV apart
    with pytest.raises(ch.CharacteriseError):
        ch.static_tables(pts, rec, 2.5)
