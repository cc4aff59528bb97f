"""The lane bench's window: the seed programmed through tl_regs' bus (tb_streams in Icarus), the
check that the logic sent the model's window, and the printed figures.

run_logic builds the logic in a temporary run folder; a copy of the logic with SEED's writes
ignored (tests/faults/regs_seed_write_ignored.patch, a deliberate test bug) must stop it.
"""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from tl import model, prbs

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "regs_seed_write_ignored.patch"


@pytest.mark.parametrize("start", [16, 1860, prbs.PERIOD - 100])
def test_logic_sends_the_window_of_its_seed(tmp_path, start):
    seed = prbs.seed_for_window(start, lane.SLICE_SKIP_SYMBOLS)
    words, planes = lane.run_logic(tmp_path, lane.SLICE_WORDS, seed)
    assert words == prbs.words(lane.SLICE_WORDS, seed=seed)
    sent = np.array(prbs.symbols_from_words(words))
    assert prbs.symbols_from_planes(planes) == list(sent)
    lane.check_window(sent, start)
    with pytest.raises(lane.BenchError):
        lane.check_window(sent, start + 1)          # one symbol off
    assert f"SEED written {seed:04x}, reads {seed:04x}" in (tmp_path / "streams.log").read_text()


def test_reset_state_sends_the_window_from_the_skip(tmp_path):
    words, _ = lane.run_logic(tmp_path, lane.SLICE_WORDS, prbs.SEED_ALL_ONES)
    assert words == prbs.words(lane.SLICE_WORDS)
    lane.check_window(np.array(prbs.symbols_from_words(words)), lane.SLICE_SKIP_SYMBOLS)


@pytest.mark.parametrize("seed", [0, 1 << 13, -1])
def test_a_seed_that_is_no_state_is_refused(tmp_path, seed):
    with pytest.raises(lane.BenchError):
        lane.run_logic(tmp_path, lane.SLICE_WORDS, seed)


def test_logic_that_ignores_the_seed_stops_the_bench(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb" / "streams", copy / "tb" / "streams")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    monkeypatch.setattr(lane, "ROOT", copy)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(lane.BenchError, match="did not take"):
        lane.run_logic(run, lane.SLICE_WORDS, 0x1357)
    assert "reads 1fff" in (run / "streams.log").read_text()


# ------------------------------------------------------------------ the model's window

PM, PRE, WIN = 8, 2, 14


def small_params(tmp_path):
    """A made-up channel on a coarse grid: cursor 3 UI after the edge, a pre-cursor and five
    post-cursors of both signs, so that the worst pattern (seven symbols) is in few windows."""
    def rect(taps):
        p = np.zeros(WIN * PM)
        for k, a in taps.items():
            p[(PRE + k) * PM:(PRE + k + 1) * PM] = a
        return p.tolist()
    m = {2: 0.005, 3: 0.2, 4: 0.015, 5: -0.01, 6: 0.008, 7: -0.005, 8: 0.005}
    l = {k: a / 2 for k, a in m.items()}
    s = sum(m.values())
    base = -0.3
    d = {"ui_s": 1 / 10.24e9, "points_per_ui": PM, "pulse_pre_ui": PRE, "pulse_baseline_v": base,
         "pulse_v": {"m": rect(m), "l": rect(l), "tm": rect({}), "tl": rect({})},
         "static_far_v": [base, base + s / 2, base + s, base + 1.5 * s],
         "mux_main_delay_ps": [[0, 0]] * 4, "mux_tap_delay_ps": [[0, 0]] * 4,
         "mux_dj_pp_ps": 0.0, "noise_v_rms": 0.0}
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(d))
    return path


def test_model_window_gives_the_seed_of_its_worst_window(tmp_path):
    params = small_params(tmp_path)
    chosen = lane.model_window(params)
    period, seed = chosen.period, chosen.seed
    assert chosen.cpu_s >= 0
    assert seed == prbs.seed_for_window(period.window_start, lane.SLICE_SKIP_SYMBOLS)
    words, _ = lane.run_logic(tmp_path, lane.SLICE_WORDS, seed)
    sent = np.array(prbs.symbols_from_words(words))
    lane.check_window(sent, period.window_start)
    # the lane's own record of that window (SLICE_SKIP_SYMBOLS of lead-in only) against the steady state
    on_lane, _ = lane.model_subeyes(params, sent)
    assert on_lane.subeye_min_v == pytest.approx(period.window.subeye_min_v, abs=2e-3)
    assert period.period.subeye_min_v <= period.window.subeye_min_v < period.best_window_min_v
    # the reset state's window, on the lane's own symbols from reset
    reset_sent = np.array(prbs.symbols_from_words(prbs.words(lane.SLICE_WORDS)))
    assert chosen.reset_window == lane.model_subeyes(params, reset_sent)[0]
    assert chosen.reset_window.subeye_min_v > period.window.subeye_min_v


def test_window_report_prints_the_period_figure_and_the_window(tmp_path, capsys):
    chosen = lane.model_window(small_params(tmp_path))
    period, seed = chosen.period, chosen.seed
    c = lane.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27)
    lane.window_report(c, chosen)
    out, err = capsys.readouterr()
    assert out == f"model_subeye_period_mv = {period.period.subeye_min_v * 1e3:.2f}\n"
    assert f"from period symbol {period.window_start}," in err
    assert f"smallest sub-eye {period.window.subeye_min_v * 1e3:.2f} mV" in err
    assert f"seed {seed:#06x}" in err
    assert f"as the lane sends it) {chosen.reset_window.subeye_min_v * 1e3:.2f} mV" in err
