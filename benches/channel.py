"""The channel's ngspice runs: the generated netlist (tl.channel) against its own equations.

Two decks, each through benches/lib.py's runner (one failure rule) and wrdata reader:
  run_ac     .ac of the netlist, driven differentially: emf +/-1 V through 50 ohm a side into
             50 ohm loads, so SDD21 = v(out_p) - v(out_n) (incident wave 1 V differential)
  run_pulse  transient of a 1-UI pulse (UI at the 50 % points, 10 ps edges, tl.channel's
             PULSE_T0_S, PULSE_EDGE_S), the same drive and loads

| quantity                                   | symbol   | name in code       | unit |
|--------------------------------------------|----------|--------------------|------|
| differential transfer, 50 ohm a side       | SDD21    | AcResult.sdd21     | 1    |
| far-end differential voltage of the pulse  | v_d(t)   | PulseResult.v_diff | V    |
| ngspice's CPU time of the run              |          | PulseResult.cpu_s  | s    |

The figure (SDD21 from the generator and from ngspice, and the 1-UI pulse response from ngspice
and from an inverse FFT of S21 times the pulse), from the project's root:

    python -m benches.channel --plot docs/channel_loss.png channel/params.toml

`make channel` and `make channel-check` (tl.channel: the netlist's generator and its check)
run no ngspice.
"""

from __future__ import annotations

import argparse
import dataclasses
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from benches import lib
from tl import channel as ch


def differential_drive(source: str) -> str:
    """50 ohm per side source, emf +/- so that the incident differential wave is 1 V."""
    return (f"vp sp 0 {source}\n"
            "en sn 0 sp 0 -1\n"
            "rsp sp in_p 50\nrsn sn in_n 50\n"
            "xch in_p in_n out_p out_n channel\n"
            "rlp out_p 0 50\nrln out_n 0 50\n")


@dataclasses.dataclass(frozen=True)
class AcResult:
    f_hz: np.ndarray  # frequencies (Hz)
    sdd21: np.ndarray  # (v(out_p) - v(out_n)) / (emf_diff / 2) (1)


def run_ac(netlist: Path, workdir: Path, f_start_hz: float = 1e7, f_stop_hz: float = 2e10,
           points: int = 20, spacing: str = "dec") -> AcResult:
    """ngspice .ac of the netlist, driven differentially: emf +/-1 V through 50 ohm a side
    into 50 ohm loads, so SDD21 = v(out_p) - v(out_n) (incident wave 1 V differential).
    spacing "dec": `points` a decade; "lin": `points` in all."""
    if spacing not in ("dec", "lin"):
        raise ValueError(f"spacing must be 'dec' or 'lin', got {spacing!r}")
    deck = ("channel ac: differential drive, 50 ohm per side\n"
            f".include {Path(netlist).resolve()}\n"
            + differential_drive("dc 0 ac 1") +
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"ac {spacing} {points} {f_start_hz:g} {f_stop_hz:g}\n"
            "let sdd21 = v(out_p) - v(out_n)\n"
            "wrdata ac.txt sdd21\nquit\n.endc\n.end\n")
    path = Path(workdir) / "ac.sp"
    path.write_text(deck, encoding="utf-8")
    lib.run_ngspice(path, "ac.txt")
    data = lib.read_wrdata(Path(workdir) / "ac.txt", 2, min_rows=2)   # frequency, re, im
    return AcResult(f_hz=data[:, 0], sdd21=data[:, 1] + 1j * data[:, 2])


@dataclasses.dataclass(frozen=True)
class PulseResult:
    t_s: np.ndarray  # time (s)
    v_diff: np.ndarray  # v(out_p) - v(out_n) for a 1 V incident differential pulse (V)
    cpu_s: float  # ngspice's CPU time (s)


def run_pulse(netlist: Path, workdir: Path, t_stop_s: float = 4e-9,
              t_step_s: float = 1e-12) -> PulseResult:
    """ngspice transient of a 1-UI pulse (UI at the 50 % points, 10 ps edges), emf +/-1 V
    through 50 ohm a side into 50 ohm loads: the incident differential pulse is 1 V."""
    width = ch.UI_S - ch.PULSE_EDGE_S  # pulse's flat top: 50 % width is then one UI
    src = (f"pulse(0 1 {ch.PULSE_T0_S:.9g} {ch.PULSE_EDGE_S:.9g} {ch.PULSE_EDGE_S:.9g}"
           f" {width:.9g} 1)")
    deck = ("channel 1-UI pulse: differential drive, 50 ohm per side\n"
            f".include {Path(netlist).resolve()}\n"
            + differential_drive(src) +
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {t_step_s:.9g} {t_stop_s:.9g} 0 {t_step_s:.9g}\n"
            "linearize\n"
            "let vd = v(out_p) - v(out_n)\n"
            "wrdata tran.txt vd\nquit\n.endc\n.end\n")
    path = Path(workdir) / "tran.sp"
    path.write_text(deck, encoding="utf-8")
    cpu = lib.run_ngspice(path, "tran.txt")
    data = lib.read_wrdata(Path(workdir) / "tran.txt", 1, min_rows=2, time_scale=True)
    return PulseResult(t_s=data[:, 0], v_diff=data[:, 1], cpu_s=cpu)


# --------------------------------------------------------------------------------------
# Figure
# --------------------------------------------------------------------------------------


def make_plot(params_path: str | os.PathLike, png_path: str | os.PathLike) -> None:
    """SDD21 (generator and ngspice .ac) and the 1-UI pulse response (ngspice, FFT)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = ch.load_params(params_path)
    params_name = ch._repo_relative(params_path)
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        netlist = work / "channel.spice"
        netlist.write_text(ch.netlist_text(params, params_name, "channel.spice"), encoding="utf-8")
        ac = run_ac(netlist, work, 0.25e9, 20e9, 80, "lin")
        pulse = run_pulse(netlist, work)
    f_hz = np.linspace(1e7, 2e10, 2000)
    fft_v = ch.pulse_response_fft(params, pulse.t_s)
    loss_db = -ch.db(ch.model_s21(np.array([5.12e9]), params))[0]

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7.5, 7.0), dpi=80)
    ax1.plot(f_hz / 1e9, ch.db(ch.target_s21(f_hz, params)), color="0.6", lw=2.5,
             label="target trace + connector (distributed)")
    ax1.plot(f_hz / 1e9, ch.db(ch.model_s21(f_hz, params)), color="C0", lw=1.2,
             label="generator: ladder + T line + connector (ABCD)")
    ax1.plot(ac.f_hz / 1e9, ch.db(ac.sdd21), "o", ms=3.5, mfc="none", color="C3",
             label="ngspice .ac of the netlist")
    ax1.axvline(5.12, color="0.4", ls=":", lw=1)
    ax1.annotate(f"{loss_db:.2f} dB at 5.12 GHz", (5.12, -loss_db), xytext=(7, -3),
                 arrowprops=dict(arrowstyle="->", lw=0.8))
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("SDD21 (dB)")
    ax1.set_xlim(0, 20)
    ax1.grid(True, lw=0.3)
    ax1.legend(fontsize=8, loc="lower left")

    t_ns = pulse.t_s * 1e9
    ax2.plot(t_ns, pulse.v_diff * 1e3, color="C3", lw=1.5, label="ngspice transient")
    ax2.plot(t_ns, fft_v * 1e3, "--", color="C0", lw=1.2, label="inverse FFT of S21 x pulse")
    ax2.set_xlabel("time (ns)")
    ax2.set_ylabel("differential output (mV per V)")
    ax2.set_xlim(0, 2.5)
    ax2.grid(True, lw=0.3)
    ax2.legend(fontsize=8)
    ax2.set_title("1-UI pulse (97.66 ps, 10 ps edges), 50 ohm per side", fontsize=9)
    fig.suptitle(f"python -m benches.channel --plot {ch._repo_relative(png_path)} {params_name}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png_path, dpi=80)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m benches.channel",
        description="The channel's figure: SDD21 and the 1-UI pulse response, ngspice against the equations.")
    parser.add_argument("--plot", metavar="PNG", required=True, help="write the SDD21 and pulse figure")
    parser.add_argument("params", help="parameter file (TOML)")
    args = parser.parse_args(argv)
    try:
        make_plot(args.params, args.plot)
    except ch.ParamError as err:
        print(f"benches.channel: {args.params}: {err}", file=sys.stderr)
        return 2
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
