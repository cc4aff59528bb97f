"""The model bench: block characterisation at the corner, training of the logic on the plant,
and the link model's eye, margin and noise.

Serves the command bench ``model`` of signoff/trimlevel.toml. Steps, each in the run folder
($SIGNOFF_DIR):
 1. benches/characterise.py simulates the blocks at signoff's corner through $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST and writes plant.json (the calibration contract's plant parameter file)
    and model_params.json (pulse responses, mux timing, static far-end levels, noise).
 2. tl/train.py runs the logic (tl_top in Icarus through cocotb) from reset on the plant of
    plant.json, at 160 MHz, to data or to its budget.
 3. tl/model.py predicts the far-end eye for the symbols that the transistor lane sends
    (Gray-mapped PRBS13, the lane's skip and count) at the lane's fixed codes (MSB and LSB DACs
    48, tap 10, z 16), the codes at which the characterisation measured the pulse responses.
 4. tl/model.py's crosstalk term: the neighbouring aggressor lane, the same transmitter at the
    same corner and codes, its near-end pulses through the coupled channel (tl.channel's
    equations: model.channel_coupling) to the victim's far end, its PRBS13 2048 symbols (half the
    bit period) from the victim's (model.AGGRESSOR_OFFSET_SYMBOLS), symbols aligned. ``xtalk_penalty_mv`` is
    the smallest sub-eye over one whole period alone minus with the aggressor
    (model.period_xtalk); to stderr, the lane's symbols' sub-eyes, peak distortion and margin at
    SER 1e-6 with the aggressor, with the victim's pads loaded by its transmitter (the model's
    X) and held at 0 (the near-end crosstalk's wave reflected whole at them: the NEXT path's
    figure). No simulation: numpy on the pulses (its CPU to stderr).
Prints train_us, vmargin_mv, noise_mv_rms, rj_ps_rms, subeye0_mv .. subeye2_mv, subeye_min_mv,
xtalk_penalty_mv; more to stderr. Writes training.png and bathtub.png beside plant.json in the run folder, and
nothing outside it (`make plots RUN=...` copies them, and the plant files of the tests, from a
named run).
"""

from __future__ import annotations

import os

# numpy's BLAS on one thread, as every ngspice run is, set before numpy is first imported: on the
# shared machine its threads spin, and the receiver's latency search (tl.eye.find_latency, one
# matrix product a lag) over one PRBS13 period took 2.9 s of CPU on the default threads against
# 0.022 s on one (a one-off timing on this machine, load average 10).
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import json
import sys
import time
from pathlib import Path

import numpy as np

from benches import characterise, lib
from benches.lib import COMPARE_SYMBOLS, SKIP_SYMBOLS, WORDS
from tl import model, prbs

CODE_TOLERANCE = 2        # trained codes within this many of the plant's noiseless crossings
MAX_CYCLES = 8000         # training budget, clk160 cycles (50 us; tl.train's default)


def lane_symbols() -> np.ndarray:
    """The level indices that the lane bench sends: Gray-mapped PRBS13 of lib.WORDS words."""
    return np.array(prbs.symbols_from_words(prbs.words(WORDS)))


def aggressor_symbols() -> np.ndarray:
    """The aggressor lane's symbols beside lane_symbols(): PRBS13 from the state 2048 symbols
    on (tl.prbs.seed_for_start of model.AGGRESSOR_OFFSET_SYMBOLS), as many."""
    seed = prbs.seed_for_start(model.AGGRESSOR_OFFSET_SYMBOLS)
    return np.array(prbs.symbols_from_words(prbs.words(WORDS, seed)))


def xtalk_figures(mp) -> dict:
    """The crosstalk term's figures (step 4): the period's penalty with the victim's pads loaded
    (the model's X), and the lane's symbols' margins with the aggressor, the pads loaded and
    held; its process CPU (s)."""
    cpu0 = time.process_time()
    loaded = model.channel_coupling(mp)
    held = model.channel_coupling(mp, pads="held")
    per = model.period_xtalk(mp, loaded)
    kw = dict(bathtub_points=0, aggressor_levels=aggressor_symbols())
    mg = model.margins(mp, lane_symbols(), SKIP_SYMBOLS, COMPARE_SYMBOLS, coupling=loaded, **kw)
    mg_held = model.margins(mp, lane_symbols(), SKIP_SYMBOLS, COMPARE_SYMBOLS, coupling=held, **kw)
    return {"period": per, "margins": mg, "margins_held": mg_held, "coupling": loaded,
            "cpu_s": time.process_time() - cpu0}


def plot_training(path: Path, res, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = res.trace
    if not tr:
        raise SystemExit("model: the training trace is empty")
    t_us = np.array([r.cycle for r in tr]) / 160e6 * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1]})
    for name, color in (("z", "tab:green"), ("mc", "tab:blue"), ("lc", "tab:orange")):
        a1.step(t_us, [getattr(r.codes, name) for r in tr], where="post", label=name, color=color)
    a1.set_ylabel("code")
    a1.legend(fontsize=8, loc="upper right")
    a1.set_title(title, fontsize=7)
    a2.plot(t_us, [r.decision for r in tr], ".", ms=2, color="k")
    a2.set_ylabel("decision d")
    a2.set_yticks([0, 1])
    a2.set_xlabel("time from reset release (us)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_bathtub(path: Path, mg, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    m_mv = np.array(mg.bathtub_margin_v) * 1e3
    ax.plot(mg.bathtub_phase_ui, m_mv, "o-", ms=3)
    ax.axhline(0, color="grey", lw=0.5)
    ax.axvline(0, color="tab:red", lw=0.8, ls=":", label="receiver's phase")
    ax.set_ylim(max(m_mv.min(), -60), m_mv.max() + 10)
    ax.set_xlabel("sampling phase from the receiver's (UI)")
    ax.set_ylabel("smallest sub-eye at SER 1e-6 (mV)")
    ax.set_title(title, fontsize=7)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main() -> int:
    run_dir = lib.run_folder("model", None)
    files = lib.signoff_files("model")
    header, netlist = files.header, files.netlist
    c = lib.corner_from_env()
    cid = lib.commit_id()                   # the commit this run starts from

    try:
        plant, params, cpu_s = characterise.characterise(run_dir, header, netlist, c, commit=cid)
    except lib.BenchError as err:
        sys.stderr.write(f"model: characterisation failed: {err}\n")
        return 1
    plant_path = run_dir / "plant.json"
    plant_path.write_text(json.dumps(plant, indent=1) + "\n")
    params_path = run_dir / "model_params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")

    from tl import train as tl_train
    try:
        res = tl_train.train(plant_path, run_dir / "train", max_cycles=MAX_CYCLES)
    except (tl_train.SimulationError, tl_train.TrainFailure) as err:
        sys.stderr.write(f"model: training failed: {err}\n")
        return 1

    # A training that reaches data with codes away from the plant's noiseless crossings has not
    # trained: its time is the budget, as for one that stops short of data.
    from tl import plant as tl_plant
    ideal = tl_plant.ideal_codes(tl_plant.load_params(plant_path))
    off = max(abs(res.z - ideal.z), abs(res.mc - ideal.mc), abs(res.lc - ideal.lc))
    trained = res.reached_data and off <= CODE_TOLERANCE
    train_us = res.train_us if trained else MAX_CYCLES / tl_train.CLK_HZ * 1e6
    if res.reached_data and not trained:
        sys.stderr.write(f"model {c.name}: training reached data with codes z {res.z} mc {res.mc} lc {res.lc}, "
                         f"{off} codes from the plant's noiseless crossings z {ideal.z} mc {ideal.mc} "
                         f"lc {ideal.lc}: not trained, train_us is the budget; compare the logic's waits "
                         f"with the settle times in plant.json\n")
    try:
        mp = model.load_params(params_path)
        mg = model.margins(mp, lane_symbols(), SKIP_SYMBOLS, COMPARE_SYMBOLS)
    except (model.ModelError, ValueError) as err:
        sys.stderr.write(f"model: the link model failed: {err}\n")
        return 1
    try:
        xt = xtalk_figures(mp)
    except (model.ModelError, ValueError) as err:
        sys.stderr.write(f"model: the crosstalk term failed: {err}\n")
        return 1
    se = mg.subeyes
    print(f"train_us = {train_us:.3f}")
    print(f"vmargin_mv = {mg.vmargin_v * 1e3:.2f}")
    print(f"noise_mv_rms = {mg.noise_v_rms * 1e3:.4f}")
    print(f"rj_ps_rms = {mg.rj_s_rms * 1e12:.3f}")
    print(f"subeye0_mv = {se.subeye0_v * 1e3:.2f}")
    print(f"subeye1_mv = {se.subeye1_v * 1e3:.2f}")
    print(f"subeye2_mv = {se.subeye2_v * 1e3:.2f}")
    print(f"subeye_min_mv = {se.subeye_min_v * 1e3:.2f}")
    per, mgx, mgf = xt["period"], xt["margins"], xt["margins_held"]
    print(f"xtalk_penalty_mv = {per.penalty_v * 1e3:.2f}")
    mv = lambda hs, d=1: ", ".join(f"{h * 1e3:.{d}f}" for h in hs)
    sub = lambda m: (m.subeyes.subeye0_v, m.subeyes.subeye1_v, m.subeyes.subeye2_v)
    sys.stderr.write(
        f"model {c.name}: aggressor lane (PRBS13 {per.offset_symbols} symbols on, aligned; X: {xt['coupling'].note}): "
        f"period smallest sub-eye {per.alone.subeye_min_v * 1e3:.2f} mV alone, "
        f"{per.with_aggressor.subeye_min_v * 1e3:.2f} mV with it (penalty {per.penalty_v * 1e3:.2f} mV); "
        f"lane's symbols with it: sub-eyes (mV) {mv(sub(mgx), 2)}, peak distortion {mv(mgx.pd_subeyes_v)}, "
        f"at SER 1e-6 {mv(mgx.stat_subeyes_v)}; with the victim's pads held at 0 (the NEXT wave "
        f"reflected whole): sub-eyes {mv(sub(mgf), 2)}, peak distortion {mv(mgf.pd_subeyes_v)}, at SER 1e-6 "
        f"{mv(mgf.stat_subeyes_v)}; crosstalk term CPU {xt['cpu_s']:.1f} s\n")
    sys.stderr.write(
        f"model {c.name}: training {'reached data' if res.reached_data else 'did NOT reach data'}"
        f"{'' if trained else ' (not trained)'} "
        f"in {res.cycles} cycles, codes z {res.z} mc {res.mc} lc {res.lc} tc {res.tc}, flags {res.flags}; "
        f"eye at codes {params['codes']}: latency {se.latency_ui} UI, phase {se.phase}/64, "
        f"{se.symbol_errors} symbol errors in {COMPARE_SYMBOLS}; peak distortion (mV) "
        + ", ".join(f"{h * 1e3:.1f}" for h in mg.pd_subeyes_v)
        + "; at SER 1e-6 (mV) " + ", ".join(f"{h * 1e3:.1f}" for h in mg.stat_subeyes_v)
        + f"; sigma {mg.sigma_v * 1e3:.3f} mV (noise {mg.noise_v_rms * 1e3:.3f} mV, RJ "
        f"{mg.rj_s_rms * 1e12:.2f} ps assumed), DJ {mg.dj_pp_s * 1e12:.1f} ps pp; "
        f"additive model error {params['additive_error_v'] * 1e3:.2f} mV; characterisation CPU "
        f"{cpu_s:.1f} s ({', '.join(f'{k} {v:.1f}' for k, v in params['cpu_s'].items())})\n")
    cd = params["codes"]
    plot_training(run_dir / "training.png", res,
                  f"bench model, corner {c.name}, commit {cid}: training on the plant\n"
                  f"{res.train_us:.2f} us to data, codes z {res.z}, mc {res.mc}, lc {res.lc}"
                  + ("" if trained else f" (not trained: the plant's crossings are z {ideal.z}, "
                                        f"mc {ideal.mc}, lc {ideal.lc})"))
    plot_bathtub(run_dir / "bathtub.png", mg,
                 f"bench model, corner {c.name}, commit {cid}: model at codes mc {cd['mc']}, lc {cd['lc']}, "
                 f"tc {cd['tc']}, z {cd['z']}\n"
                 f"noise {mg.noise_v_rms * 1e3:.2f} mV rms, RJ {mg.rj_s_rms * 1e12:.1f} ps rms (assumed), "
                 f"DJ {mg.dj_pp_s * 1e12:.1f} ps pp (mux timing)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
