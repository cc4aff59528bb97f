"""The pad coil's model (layout/coil_model.py, models/): its inductance follows the published
current-sheet expression for two geometries, in the generator and in the simulated subcircuit,
tightly enough that a factor of 2 (or of n instead of n^2) fails; the committed netlists are
what the generator writes; the extracted netlist's capacitors are the model's."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coil_model as cm  # noqa: E402

MU0 = 4e-7 * math.pi


def current_sheet_nh(w, s, d, n):
    """Mohan et al.'s current-sheet expression for the octagon, written out here apart from the
    generator: c1 1.07, c2 2.29, c3 0, c4 0.19; diameters across the flats (um)."""
    d_out = d + 2 * n * w + 2 * (n - 1) * s
    d_avg = (d_out + d) / 2 * 1e-6
    rho = (d_out - d) / (d_out + d)
    return MU0 * n * n * d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho * rho) * 1e9


# two geometries: the drawn one, and another with three turns (0.6316 and 0.6077 nH, the
# expression above evaluated once and written here)
GEOMETRIES = [(6.0, 2.1, 74.0, 2, 0.6316), (6.0, 2.1, 34.0, 3, 0.6077)]


@pytest.mark.parametrize("w,s,d,n,by_hand", GEOMETRIES)
def test_generator_inductance_is_the_expression(w, s, d, n, by_hand):
    l_nh = cm.inductance_h(cm.Geometry(w, s, d, n)) * 1e9
    assert l_nh == pytest.approx(current_sheet_nh(w, s, d, n), rel=1e-9)
    assert l_nh == pytest.approx(by_hand, abs=5e-4)


def simulated_inductance_nh(tmp_path, w, s, d, n):
    """Im Z / (2 pi f) of the inductor2 subcircuit at the ladder's fit frequency, LB grounded
    (the subcircuit holds the series branch only: no capacitance to resonate)."""
    deck = tmp_path / "l.sp"
    f = cm.F_REF_HZ
    deck.write_text("\n".join([
        "inductor2 at one geometry", f".include {ROOT / 'models' / 'inductor2.spice'}",
        f"x1 a 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={n}", "i1 0 a dc 0 ac 1",
        ".control", f"ac lin 1 {f:g} {f:g}", f"print imag(v(a))/(2*3.14159265358979*{f:g})*1e9",
        "quit", ".endc", ".end"]) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    for ln in out.stdout.splitlines():
        if "=" in ln and ln.split("=")[0].strip().startswith("imag"):
            return float(ln.split("=")[1])
    raise AssertionError(f"no inductance printed: {out.stdout[-500:]} {out.stderr[-500:]}")


@pytest.mark.parametrize("w,s,d,n,by_hand", GEOMETRIES)
def test_simulated_inductance_follows_the_expression(tmp_path, w, s, d, n, by_hand):
    l_nh = simulated_inductance_nh(tmp_path, w, s, d, n)
    expr = current_sheet_nh(w, s, d, n)
    assert l_nh == pytest.approx(expr, rel=0.005)
    # a factor of 2, or n instead of n^2, is far outside that
    assert not l_nh == pytest.approx(2 * expr, rel=0.25)
    assert not l_nh == pytest.approx(expr / n, rel=0.25)


def test_the_two_geometries_differ_enough_to_tell_apart():
    a, b = (current_sheet_nh(*g[:4]) for g in GEOMETRIES)
    assert abs(a - b) / a > 0.02


def test_committed_netlists_are_the_generators():
    assert subprocess.run([sys.executable, str(ROOT / "layout" / "coil_model.py"), "--check"]).returncode == 0


def test_extracted_capacitors_are_the_models():
    m = cm.model(cm.DRAWN)
    values = {}
    for ln in (ROOT / "models" / "tx_coil_model.spice").read_text().splitlines():
        w = ln.split()
        if w and w[0][0].lower() == "c":
            values[w[0].lower()] = float(w[3])
    assert set(values) == {"cap", "cbp", "cxp", "can", "cbn", "cxn"}
    for side in "pn":
        assert values["ca" + side] == pytest.approx(m.c_port_f * cm.CAP_WCS, rel=1e-5)
        assert values["cb" + side] == pytest.approx(m.c_port_f * cm.CAP_WCS, rel=1e-5)
        assert values["cx" + side] == pytest.approx(m.c_across_f * cm.CAP_WCS, rel=1e-5)


def test_check_refuses_a_stale_netlist(tmp_path, monkeypatch):
    stale = tmp_path / "tx_coil_model.spice"
    stale.write_text(cm.extracted_text().replace("d=74u", "d=86u"))
    monkeypatch.setattr(cm, "OUT_EXTRACTED", stale)
    monkeypatch.setattr(cm, "OUT_INDUCTOR2", ROOT / "models" / "inductor2.spice")
    assert cm.main(["--check"]) == 1
