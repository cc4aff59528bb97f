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

The coupled channel's figure (the victim's SDD21, FEXT and NEXT; generator and ngspice):

    python -m benches.channel --plot-xtalk docs/channel_xtalk.png channel/params.toml

Two more decks for the coupled form (tl.channel's channel_xt): run_ac_coupled (the victim's
SDD21, FEXT and NEXT in one run) and run_s_coupled (its single-ended 8-port S).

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
# The coupled form (channel_xt): differential transfers and the single-ended S matrix
# --------------------------------------------------------------------------------------


def _ac_control(spacing: str, points: int, f_start_hz: float, f_stop_hz: float,
                lets: list[str], names: list[str], out: str) -> str:
    if spacing not in ("dec", "lin"):
        raise ValueError(f"spacing must be 'dec' or 'lin', got {spacing!r}")
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"ac {spacing} {points} {f_start_hz:g} {f_stop_hz:g}\n"
            + "".join(f"let {ln}\n" for ln in lets)
            + f"wrdata {out} {' '.join(names)}\nquit\n.endc\n.end\n")


@dataclasses.dataclass(frozen=True)
class CoupledAcResult:
    f_hz: np.ndarray  # frequencies (Hz)
    sdd21: np.ndarray  # victim driven: v(vout_p) - v(vout_n) (1)
    fext: np.ndarray  # aggressor driven: v(vout_p) - v(vout_n) (1)
    next: np.ndarray  # aggressor driven: v(vin_p) - v(vin_n) (1)


def _xt_instance(tag: str, driven: dict[str, str]) -> str:
    """One channel_xt with every port through 50 ohm to ground or to its source node."""
    ports = " ".join(f"{tag}_{p}" for p in ch.XT_PORTS)
    lines = [f"x{tag} {ports} {ch.XT_SUBCKT}"]
    for port in ch.XT_PORTS:
        far = driven.get(port, "0")
        lines.append(f"r{tag}_{port} {tag}_{port} {far} 50")
    return "\n".join(lines) + "\n"


def run_ac_coupled(netlist: Path, workdir: Path, f_start_hz: float = 1e7,
                   f_stop_hz: float = 2e10, points: int = 20,
                   spacing: str = "dec") -> CoupledAcResult:
    """ngspice .ac of the coupled netlist, two instances in one run, every port 50 ohm to
    ground: one with the victim's pair driven differentially (emf +/-1 V through 50 ohm a
    side, incident differential wave 1 V), SDD21 = v(vout_p) - v(vout_n); one with the
    aggressor's pair so driven, FEXT = v(vout_p) - v(vout_n), NEXT = v(vin_p) - v(vin_n)."""
    deck = ("coupled channel ac: differential drive, 50 ohm per port\n"
            f".include {Path(netlist).resolve()}\n"
            "vv sv 0 dc 0 ac 1\nevn svn 0 sv 0 -1\n"
            "va sa 0 dc 0 ac 1\neav san 0 sa 0 -1\n"
            + _xt_instance("v", {"vin_p": "sv", "vin_n": "svn"})
            + _xt_instance("a", {"ain_p": "sa", "ain_n": "san"})
            + _ac_control(spacing, points, f_start_hz, f_stop_hz,
                          ["sdd21 = v(v_vout_p) - v(v_vout_n)",
                           "fext = v(a_vout_p) - v(a_vout_n)",
                           "next = v(a_vin_p) - v(a_vin_n)"],
                          ["sdd21", "fext", "next"], "ac_xt.txt"))
    path = Path(workdir) / "ac_xt.sp"
    path.write_text(deck, encoding="utf-8")
    lib.run_ngspice(path, "ac_xt.txt")
    data = lib.read_wrdata(Path(workdir) / "ac_xt.txt", 6, min_rows=2)
    return CoupledAcResult(f_hz=data[:, 0], sdd21=data[:, 1] + 1j * data[:, 2],
                           fext=data[:, 3] + 1j * data[:, 4], next=data[:, 5] + 1j * data[:, 6])


@dataclasses.dataclass(frozen=True)
class CoupledSResult:
    f_hz: np.ndarray  # frequencies (Hz)
    s: np.ndarray  # single-ended S, 50 ohm a port, XT_PORTS order: shape (F, 8, 8) (1)


def run_s_coupled(netlist: Path, workdir: Path, f_start_hz: float = 1e7,
                  f_stop_hz: float = 2e10, points: int = 20,
                  spacing: str = "dec") -> CoupledSResult:
    """ngspice .ac of the coupled netlist's single-ended S matrix: eight instances in one run,
    instance j driven at port j by an emf of 2 V through 50 ohm (incident wave 1 V), every
    other port 50 ohm to ground; S_ij = v(port i), S_jj = v(port j) - 1."""
    body, lets, names = [], [], []
    for j, port in enumerate(ch.XT_PORTS):
        body.append(f"vs{j} s{j} 0 dc 0 ac 2\n" + _xt_instance(f"i{j}", {port: f"s{j}"}))
        for i, other in enumerate(ch.XT_PORTS):
            name = f"s{i}_{j}"
            lets.append(f"{name} = v(i{j}_{other})" + (" - 1" if i == j else ""))
            names.append(name)
    deck = ("coupled channel S matrix, 50 ohm per port\n"
            f".include {Path(netlist).resolve()}\n" + "".join(body)
            + _ac_control(spacing, points, f_start_hz, f_stop_hz, lets, names, "s_xt.txt"))
    path = Path(workdir) / "s_xt.sp"
    path.write_text(deck, encoding="utf-8")
    lib.run_ngspice(path, "s_xt.txt")
    data = lib.read_wrdata(Path(workdir) / "s_xt.txt", 128, min_rows=2)
    s = np.empty((data.shape[0], 8, 8), dtype=complex)
    for k, name in enumerate(names):
        i, j = (int(x) for x in name[1:].split("_"))
        s[:, i, j] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    return CoupledSResult(f_hz=data[:, 0], s=s)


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


def make_xtalk_plot(params_path: str | os.PathLike, png_path: str | os.PathLike) -> None:
    """The coupled channel: the victim's SDD21, FEXT and NEXT against frequency, the
    generator's equations (lines) and ngspice's .ac of the generated channel_xt (markers)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = ch.load_params(params_path)
    params_name = ch._repo_relative(params_path)
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        netlist = work / "channel_xt.spice"
        netlist.write_text(ch.coupled_netlist_text(params, params_name, "channel_xt.spice"),
                           encoding="utf-8")
        ac = run_ac_coupled(netlist, work, 0.25e9, 20e9, 80, "lin")
    f_hz = np.linspace(1e7, 2e10, 4000)
    gen = ch.coupled_transfers(f_hz, params)
    fig_n = ch.coupled_figures(params)
    cpl = params.coupling

    fig, ax = plt.subplots(1, 1, figsize=(7.5, 4.8), dpi=80)
    for name, colour, label in (("sdd21", "C0", "victim SDD21"),
                                ("fext", "C3", "FEXT: aggressor near -> victim far"),
                                ("next", "C2", "NEXT: aggressor near -> victim near")):
        ax.plot(f_hz / 1e9, ch.db(getattr(gen, name)), color=colour, lw=1.2,
                label=f"{label} (generator)")
        ax.plot(ac.f_hz / 1e9, ch.db(getattr(ac, name)), "o", ms=3, mfc="none",
                color=colour, label=f"{label} (ngspice .ac)")
    ax.axvline(5.12, color="0.4", ls=":", lw=1)
    ax.text(9.0, -0.5, f"at 5.12 GHz: SDD21 {fig_n.sdd21_db:.2f} dB, FEXT {fig_n.fext_db:.1f} dB,\n"
            f"NEXT {fig_n.next_db:.1f} dB (mean over one ripple period"
            f" {fig_n.next_ripple_db:.1f} dB)", fontsize=8, va="top")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential transfer (dB), 100 ohm")
    ax.set_xlim(0, 20)
    ax.set_ylim(-70, 2)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    ax.set_title(f"coupled channel: Lm'/L' = {cpl.lm_over_l:g}, Cm'/C' = {cpl.cm_over_c:g},"
                 " aggressor p beside victim n", fontsize=9)
    fig.suptitle(f"python -m benches.channel --plot-xtalk {ch._repo_relative(png_path)}"
                 f" {params_name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png_path, dpi=80)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m benches.channel",
        description="The channel's figure: SDD21 and the 1-UI pulse response, ngspice against the equations.")
    parser.add_argument("--plot", metavar="PNG", help="write the SDD21 and pulse figure")
    parser.add_argument("--plot-xtalk", metavar="PNG",
                        help="write the coupled channel's SDD21, FEXT and NEXT figure")
    parser.add_argument("params", help="parameter file (TOML)")
    args = parser.parse_args(argv)
    if not (args.plot or args.plot_xtalk):
        parser.error("nothing to do: give --plot, --plot-xtalk or both")
    try:
        if args.plot:
            make_plot(args.params, args.plot)
            print(f"wrote {args.plot}")
        if args.plot_xtalk:
            make_xtalk_plot(args.params, args.plot_xtalk)
            print(f"wrote {args.plot_xtalk}")
    except ch.ParamError as err:
        print(f"benches.channel: {args.params}: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
