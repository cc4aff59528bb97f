"""The bench library: what every bench of benches/ shares.

- The run's environment, read strictly: a signoff variable that is missing is an error, never a
  default corner (``env``, ``corner_from_env``, ``seed_from_env``, ``run_folder``,
  ``signoff_files``).
- One ``Corner``, one ``Codes`` (the slice's trim codes, with their ranges) and the design codes.
- One ngspice runner with one failure rule (``run_ngspice``, ``ngspice_failures``), returning
  ngspice's CPU seconds, and one reader of ngspice's wrdata records (``read_wrdata``).
- One ``BenchError``: a bench that cannot run, or a record that cannot be read, stops with it
  (a SystemExit: uncaught, its message goes to stderr and the exit status is 1).
- The channel's exact transfer T(f) = V_rx / V_pad from one `.ac` of the channel and bench
  receiver, and the far end from the near end through it (``channel_transfer``,
  ``far_end_from_near_end``), described at its section.
- The shared constants and the deck parts: bench stimulus, the slice's stages (partial_slice),
  the channel and bench receiver, and the output side of the slice in its two forms (the
  slice's stage drv for the lane and the characterisation, slice_output_side; the blocks one by
  one for the output-stage benches, Holds, devices, deck_text), described at its section.

Constants (the link's own from tl.link):

| quantity                                   | symbol    | name in code        | unit |
|--------------------------------------------|-----------|---------------------|------|
| unit interval (10.24 GBd)                  | UI        | UI_S                | s    |
| quarter-rate period, 4 UI                  | T_4       | T4_S                | s    |
| 320 MHz period, 32 UI                      | T_32      | T32_S               | s    |
| bit rate (two bits a symbol)               | R_b       | BIT_RATE            | 1/s  |
| receiver grid, samples a UI                | P         | POINTS_PER_UI       | 1    |
| latency searched by the receiver           | N_lat     | MAX_LATENCY_UI      | UI   |
| 128-bit words the lane sends               | N_w       | WORDS               | 1    |
| symbols left out at the start              | N_skip    | SKIP_SYMBOLS        | 1    |
| the same, whole-slice decks (t = 0, uic)   | N_skip,s  | SLICE_SKIP_SYMBOLS  | 1    |
| 128-bit words the whole-slice decks send   | N_w,s     | SLICE_WORDS         | 1    |
| symbols compared                           | N_cmp     | COMPARE_SYMBOLS     | 1    |
| the lane's transient step ceiling          | h_max     | MAX_STEP_S          | s    |
| D-level swing below vcc                    | V_D       | D_SWING_V           | V    |
| full-rate data source (a tx_sel4 output)   | R_sel4    | FULLRATE_SOURCE_OHM | ohm  |
| 2.56 Gb/s stream source (a tx_c2c output)  | R_c2c     | STREAM_SOURCE_OHM   | ohm  |
| static code line source                    | R_code    | CODE_SOURCE_OHM     | ohm  |
| bench precision resistor, ext to vcc       | R_ext     | EXT_OHM             | ohm  |
| tx_zrep's ib from the bench                | I_zr      | ZREP_IB_A           | A    |
| DAC reference from the bench               | I_ref     | DAC_REF_A           | A    |
| far-end receiver termination (differential)| R_rx      | FAR_END_OHM         | ohm  |
| comparator clock period and high time      | T_cclk    | CMP_CLK_PERIOD_S, CMP_CLK_HIGH_S | s |
| bench clock pins to tx_mux4 clock pins     | t_ckbuf   | CKBUF_DELAY_S       | s    |
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from tl.link import MAX_LATENCY_UI, POINTS_PER_UI, UI_S

ROOT = Path(__file__).resolve().parents[1]

T4_S = 4 * UI_S                      # quarter-rate period (s)
T32_S = 32 * UI_S                    # 320 MHz period (s)
BIT_RATE = 20.48e9                   # bits a second (two a symbol)
WORDS = 10                           # 128-bit words sent: 640 symbols
SKIP_SYMBOLS = 16                    # symbols left out at the start: bias and pipeline settling
COMPARE_SYMBOLS = 520                # symbols compared (fixed before any run was looked at)
# The whole-slice decks (the lane's stage full, the two-lane bench) start from t = 0 under uic
# (benches/startup.py), not from an operating point, and skip more: 112 symbols (10.9 ns after
# the first symbol's 0.32 ns). Measured at tt on the lane's deck with the start-up, against the
# same deck sending the same symbols 64 symbols later (its seed 64 symbols earlier in PRBS13, so
# that it had 6.25 ns more to settle), at the near end's eye centre (one sample a UI): without the
# package the two agreed within 2 mV from symbol 61, 1 mV from 67, 0.5 mV from 97 and 0.3 mV from
# 134; with the package within 2 mV from symbol 63, 1.0 mV from 112 and 0.5 mV only from 180.
# Behind the package the difference that stays (its tank's ring at 320 MHz, time constant about
# 57 ns) is the supplies' memory of the 64 symbols the later deck sent first, which neither
# deck's record holds all of, not a residue of the start (working runs of 908991c's tree,
# docs/failures.md, the start's settling). The last start-up aid is zero at 8.0 ns. 112 is a
# multiple of 4 (tl/model.py's mux slot alignment) and 16 + 3 x 32: every compared symbol takes the
# same tx_sel8 input (its 320 MHz cycle's slot) as with the operating-point start's skip of 16,
# since the selectors' inputs differ (input 7 has its own RC delay, tx_sel8).
SLICE_SKIP_SYMBOLS = 112
SLICE_WORDS = 11                     # words the whole-slice decks send: 704 symbols, at least the
                                     # skip, the compared symbols, half the latency search and the stop margin
# Transient step ceiling of the lane and of the characterisation's pulse deck. ngspice's
# truncation-error control sets the step on the edges; the ceiling holds between them. Over the
# first 6 ns of the tt lane (gear, before the pad coils), 5 ps against 2 ps moved the far-end
# waveform by 3.4 mV rms (15.8 mV at most, mostly a 1 ps shift) and cut the CPU time by 43 %;
# 10 ps stopped ngspice with a time step too small 66 ps in (docs/failures.md). With the pad
# coils (a ring near 13 GHz, about 15 steps a period at 5 ps) the ceiling stays 5 ps and the
# lane integrates with trap (lane.LANE_OPTIONS): 5 ps against 1.25 ps moved the sub-eyes by
# 1.327 % under trap (convergence bench at tt, `signoff sim ... convergence` on 395c62e; 236 s of
# ngspice CPU at 5 ps) and by 2.663 % under gear (the clean-clone CI run of 09ee6f8; 246 s): see
# docs/failures.md, the step ceiling with the pad coils. The pulse deck keeps its own gear
# (benches/characterise.py) at this ceiling.
MAX_STEP_S = 5e-12
D_SWING_V = 0.3                      # D-level swing below vcc (architecture: signal levels)
FULLRATE_SOURCE_OHM = 150            # a tx_sel4 output stage (its load resistor)
STREAM_SOURCE_OHM = 500              # a tx_c2c output (its load resistor)
CODE_SOURCE_OHM = 1000               # static CMOS code lines
EXT_OHM = 2000.0                     # bench precision resistor, ext to vcc (tx_zrep: 40 x 50 ohm)
ZREP_IB_A = 50e-6                    # tx_zrep's ib from the bench in a deck without tx_bias (tx_bias's ib_zr in the slice)
DAC_REF_A = 50e-6                    # DAC reference (architecture: bias)
FAR_END_OHM = 100                    # far-end receiver's differential termination
CMP_CLK_PERIOD_S = 12.5e-9           # cmp_clk, 160 MHz / 2 (tx_cmp's header)
CMP_CLK_HIGH_S = 6.2e-9
# Design timing at the typical corner, from the block benches (trimlevel: architecture and
# block contracts, Timing): streams change at 2.5 UI mod 4 after ci_p rises at tx_mux4.
CKBUF_DELAY_S = 15e-12               # bench clock pin to tx_mux4 clock pins (mux4 bench, tt: 10 ps, plus the spine)


class BenchError(SystemExit):
    """A bench that cannot run: a variable, block, port or record is missing or garbled, or a
    simulation failed. Uncaught, its message goes to stderr and the exit status is 1."""


# ---------------------------------------------------------------- the run's environment

def env(name: str, allow_empty: bool = False) -> str:
    """The environment variable ``name``, strictly: missing (or empty, unless allow_empty) is
    a BenchError."""
    value = os.environ.get(name)
    if value is None or (not value and not allow_empty):
        raise BenchError(f"${name} is not set (run the bench under signoff: signoff sim "
                         f"signoff/trimlevel.toml BENCH --corner CORNER)")
    return value


def env_float(name: str) -> float:
    value = env(name)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"${name} = {value!r} is not a number") from None


@dataclass(frozen=True)
class Corner:
    """The corner signoff runs a bench at."""
    name: str                        # SIGNOFF_CORNER: tt, ss, ff, ss_cold
    vdd: float                       # SIGNOFF_VDD (V)
    vcc: float                       # SIGNOFF_VCC (V)
    temp: float                      # SIGNOFF_TEMP (degrees C)


def corner_from_env() -> Corner:
    """SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VCC and SIGNOFF_TEMP, each required."""
    return Corner(name=env("SIGNOFF_CORNER"), vdd=env_float("SIGNOFF_VDD"),
                  vcc=env_float("SIGNOFF_VCC"), temp=env_float("SIGNOFF_TEMP"))


def seed_from_env() -> int | None:
    """SIGNOFF_SEED: the mismatch sample, or None for the run without mismatch (signoff sets
    it empty then). The variable must be there."""
    value = env("SIGNOFF_SEED", allow_empty=True)
    if not value:
        return None
    try:
        return int(value)
    except ValueError:
        raise BenchError(f"$SIGNOFF_SEED = {value!r} is not a whole number") from None


def run_folder(bench: str, out: Path | None) -> Path:
    """The bench's run folder: ``out`` (a bench's --out), else $SIGNOFF_DIR; made if missing.
    Neither is an error."""
    if out is None:
        value = os.environ.get("SIGNOFF_DIR", "")
        if not value:
            raise BenchError(f"{bench}: no run folder ($SIGNOFF_DIR or --out)")
        out = Path(value)
    run_dir = Path(out).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


@dataclass(frozen=True)
class SignoffFiles:
    header: Path                     # $SIGNOFF_HEADER: the corner's models, .param vdd, vcc, .temp
    netlist: Path                    # $SIGNOFF_NETLIST: the cells


def signoff_files(bench: str) -> SignoffFiles:
    """$SIGNOFF_HEADER and $SIGNOFF_NETLIST, both files."""
    out = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        value = os.environ.get(name, "")
        if not value or not Path(value).is_file():
            raise BenchError(f"{bench}: ${name} is not a file (run under signoff)")
        out[key] = Path(value)
    return SignoffFiles(header=out["header"], netlist=out["netlist"])


# ---------------------------------------------------------------- codes

CODE_WIDTHS = (("z", 5), ("mc", 6), ("lc", 6), ("tc", 4))


@dataclass(frozen=True)
class Codes:
    """Trim codes on the slice's code pins; each a whole number in its range."""
    z: int                           # termination, 0..31
    mc: int                          # MSB level DAC, 0..63
    lc: int                          # LSB level DAC, 0..63
    tc: int                          # tap DAC, 0..15

    def __post_init__(self):
        for name, n in CODE_WIDTHS:
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v < 2 ** n:
                raise BenchError(f"code {name} = {v!r} is not a whole number in 0..{2 ** n - 1}")


# Design codes: the codes of the first transistor lane, fixed by hand. MSB and LSB at 32,
# mid-scale: 12 mA and 6 mA (tx_drv: a fixed 70 % plus the DAC's code x 1/32 of 30 %); tap 10.
DESIGN_CODES = Codes(z=16, mc=32, lc=32, tc=10)


def code_bits(code: int, n: int) -> list[int]:
    """The n bits of code, least significant first."""
    return [(code >> b) & 1 for b in range(n)]


# ---------------------------------------------------------------- ngspice

def ngspice_failures(log_text: str) -> list[str]:
    """The lines of an ngspice log that the failure rule counts: a line that starts with
    'error' or 'fatal', or that says 'timestep too small', 'simulation(s) aborted' or
    'analysis failed' (case aside). "Warning: singular matrix" on the way through gmin stepping
    is not a failure by itself: an analysis that gives up says "aborted", and an operating point
    that fails leaves no record."""
    bad = []
    for ln in log_text.splitlines():
        low = ln.lower()
        if (low.startswith(("error", "fatal")) or "timestep too small" in low
                or "simulation(s) aborted" in low or "analysis failed" in low):
            bad.append(ln)
    return bad


def run_ngspice(deck: Path, products: str | Sequence[str]) -> float:
    """ngspice -b on ``deck`` in its folder (log: the deck's name with .log); returns ngspice's
    CPU seconds. The failure rule: a non-zero exit status, a log line of ngspice_failures, or
    an output file of ``products`` (names in the deck's folder) missing after the run; each
    product is deleted first, so that one left by an earlier run cannot pass for this run's.
    A failure raises BenchError, whose ``cpu_s`` is the failed run's CPU seconds. The CPU is the
    child's own (os.wait4), so runs in several threads at once each count their own."""
    deck = Path(deck)
    names = [products] if isinstance(products, str) else list(products)
    if not names:
        raise BenchError(f"{deck.name}: no output file named, so a run that writes nothing would pass")
    for name in names:
        (deck.parent / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as fh:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                                    stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise BenchError(f"{deck.name}: ngspice is not on PATH") from None
    cpu_s = usage.ru_utime + usage.ru_stime
    bad = ngspice_failures(log.read_text(errors="replace"))
    missing = [name for name in names if not (deck.parent / name).exists()]
    if proc.returncode != 0 or bad or missing:
        why = [f"exit {proc.returncode}"] + [f"no {name}" for name in missing] + bad[:10]
        err = BenchError(f"{deck.name}: ngspice failed (" + "; ".join(why) + f"); see {log}")
        err.cpu_s = cpu_s
        raise err
    return cpu_s


def read_wrdata(path: Path, columns: int, *, min_rows: int = 1, time_scale: bool = False) -> np.ndarray:
    """An ngspice wrdata record written with wr_singlescale and wr_vecnames: a header line of
    columns + 1 names (the scale first), then rows of columns + 1 numbers (a complex vector
    takes two columns, real and imaginary). Returns (rows, columns + 1), the scale first.
    Strict: a missing file, a header or row of another width, a field that is not a number or
    not finite, or fewer than min_rows rows is a BenchError. time_scale (a transient's
    record): a row at the same time as the row before it is dropped (ngspice writes a time
    point twice at a breakpoint), and time must then increase."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no record")
    text = path.read_text(errors="replace").splitlines()
    if not text or len(text[0].split()) != columns + 1:
        raise BenchError(f"{path.name}: the header is not {columns + 1} names")
    rows = []
    for ln in text[1:]:
        parts = ln.split()
        if not parts:
            continue
        if len(parts) != columns + 1:
            raise BenchError(f"{path.name}: a row of {len(parts)} fields, {columns + 1} expected: {ln!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise BenchError(f"{path.name}: not a number in {ln!r}") from None
    data = np.array(rows, dtype=float).reshape(len(rows), columns + 1)
    if data.shape[0] < min_rows:
        raise BenchError(f"{path.name}: {data.shape[0]} rows, {min_rows} at least")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value that is not finite")
    if time_scale:
        t = data[:, 0]
        data = data[np.concatenate([[True], np.diff(t) != 0])]
        if np.any(np.diff(data[:, 0]) <= 0):
            raise BenchError(f"{path.name}: time is not increasing")
    return data


def commit_id() -> str:
    """The checkout's short commit, with '+changes' when tracked files differ from it."""
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return out + ("+changes" if dirty else "")
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown"


# ---------------------------------------------------------------- bench stimulus

def pwl_points(times_s, values, edge_s) -> list[tuple[float, float]]:
    """The (t s, v) corners of a stepped waveform: value k from times_s[k], edges of edge_s."""
    pts = [(0.0, values[0])]
    for t, v_prev, v in zip(times_s[1:], values[:-1], values[1:]):
        if v != v_prev:
            pts.append((t - edge_s / 2, v_prev))
            pts.append((t + edge_s / 2, v))
    return pts


def pwl(times_s, values, edge_s) -> str:
    """PWL points of a stepped waveform: value k from times_s[k], edges of edge_s."""
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in pwl_points(times_s, values, edge_s))


def pulse(low, high, t50_s, edge_s, width_s, period_s) -> str:
    """PULSE source whose first rising 50 % crossing is at t50_s; width_s between 50 % points."""
    td = t50_s - edge_s / 2
    return (f"PULSE({low} {high} {td * 1e12:.3f}p {edge_s * 1e12:.1f}p {edge_s * 1e12:.1f}p "
            f"{(width_s - edge_s) * 1e12:.3f}p {period_s * 1e12:.3f}p)")


# ---------------------------------------------------------------- the slice and its stages

CAL_STATIC_INPUTS = ["sel0", "sel1", "sel2", "swap", "cmp_clk"]   # held low in data
CAL_PORTS = CAL_STATIC_INPUTS + ["cmp_out", "cmp_dec", "ext"]       # tx_slice's calibration pins


def slice_ports(extra_ports=(), vss: str = "0") -> list[str]:
    """The nets on tx_slice's ports, in its order, as the lane names them (vss the die's vss
    net: 0 with ideal supplies, PACKAGE_VSS behind the package model)."""
    return (["pad_p", "pad_n"] + [f"m{i}" for i in range(32)] + [f"l{i}" for i in range(32)]
            + [f"s{k}" for k in range(8)] + ["cki_p", "cki_n", "ckq_p", "ckq_n", "iref"]
            + [f"z{b}" for b in range(5)] + [f"mc{b}" for b in range(6)]
            + [f"lc{b}" for b in range(6)] + [f"tc{b}" for b in range(4)]
            + CAL_PORTS + ["sleep", "vcc_ip", "vdd_ip", vss] + list(extra_ports))


def slice_instance(extra_ports=(), cell="tx_slice", vss: str = "0", name: str = "xtx",
                   ports: list[str] | None = None) -> str:
    """The X line of tx_slice (or a part of it with the cut nets as extra ports); ports, when
    given, in place of slice_ports (another lane's nets: benches/xtalk.py)."""
    if ports is None:
        ports = slice_ports(extra_ports, vss)
    out, line = [], name
    for p in ports:
        if len(line) > 90:
            out.append(line)
            line = "+"
        line += " " + p
    out.append(line + " " + cell)
    return "\n".join(out)


# Stages that swap the slice's blocks in one group at a time: the blocks named are taken out of
# tx_slice and the nets they drove are driven by bench stand-ins (ideal sources through the
# output resistance of the block they stand for). Stage drv also gives the whole-slice start-up
# its bias deck (benches/startup.py bias_deck).
# The calibration blocks, static in data, are in stage full only: the stages drv and mux (and
# the model's characterisation, which uses stage drv) leave them out, with a stand-in load on
# ib_zr.
MUX_OUTPUTS = ["m_p", "m_n", "l_p", "l_n", "tm_p", "tm_n", "tl_p", "tl_n"]
CAL_BLOCKS = ("tx_zrep", "tx_ladder", "tx_sense", "tx_cmp")
STAGE_REMOVED = {
    "drv": ("tx_sel8", "tx_c2c", "tx_ckbuf", "tx_mux4") + CAL_BLOCKS,   # full-rate streams from the bench
    "mux": ("tx_sel8", "tx_c2c") + CAL_BLOCKS,                           # 2.56 Gb/s CML streams from the bench
    "full": (),
}
# The ESD of the slice's analog pins iref and ext stays with the block behind its pin (tx_bias,
# tx_zrep): it is taken out when that block is, not with the output pads' tx_esd.
PIN_ESD = {"xesdr": "tx_bias", "xesdx": "tx_zrep"}
STAGE_CUT_NETS = {
    "drv": MUX_OUTPUTS + ["ib_c2c", "ib_ck", "ib_mux", "ib_zr"],
    "mux": [f"d{pl}{j}_{s}" for pl in "ml" for j in range(4) for s in "pn"] + ["ib_c2c", "ib_zr"],
    "full": [],
}
# stand-in loads for bias outputs whose users are taken out: where their users' diodes sit at
# the nominal current. About 0.6 V for the lv NMOS diodes of tx_c2c (ib_c2c); the sg13_hv_nmos
# diodes of the muxes (ib_mux 1.8 mA at 1.0 V: tx_latch's ib node 0.981 V tt, 1.035 V ss_cold)
# and of the clock buffers (ib_ck 100 uA at 1.1 V, tx_ckbuf's header); the stress bench's core
# seed at ff on 808a571's cells had ib_mux 0.901 V and ib_ck 1.015 V; ib_zr 1.1 V, where
# tx_zrep's hv NMOS diode sits. They come from vcc (pz copies), so a stand-in at 0.6 V gave
# them 0.4 V more V_DS than their users do.
BIAS_STAND_IN_OHM = {"ib_c2c": 1500, "ib_ck": 11000, "ib_mux": 560, "ib_zr": 22000}


def bias_stand_in_loads(stage: str) -> list[str]:
    """The stand-in loads of the bias outputs that a stage cuts (BIAS_STAND_IN_OHM)."""
    return [f"Rsi_{net} {net} 0 {BIAS_STAND_IN_OHM[net]}" for net in STAGE_CUT_NETS[stage]
            if net in BIAS_STAND_IN_OHM]


def partial_slice(stage: str, run_dir: Path) -> Path:
    """tx_slice with STAGE_REMOVED's instances taken out and the cut nets made ports."""
    text = (ROOT / "blocks/tx_slice.spice").read_text().splitlines()
    out, header_done = [], False
    removed = STAGE_REMOVED[stage]
    for line in text:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].lower() == ".subckt":
            out.append(line.replace("tx_slice", "tx_slice_part", 1))
            continue
        if words[0] == "+" and not header_done:
            out.append(line)
            if "vss" in words:
                out.append("+ " + " ".join(STAGE_CUT_NETS[stage]))
                header_done = True
            continue
        if words[0].lower().startswith("x") and (
                PIN_ESD[words[0]] in removed if words[0] in PIN_ESD else words[-1] in removed):
            out.append("* taken out for stage " + stage + ": " + line)
            continue
        out.append(line.replace(".ends tx_slice", ".ends tx_slice_part"))
    # a wire load on a net that no block is left on would float: drop it with its block
    used = set()
    for line in out:
        w = line.split()
        if w and w[0].lower().startswith("x") and w[-1] != "cparasitic" and "cparasitic" not in w:
            used.update(w[1:-1])
    used.update(STAGE_CUT_NETS[stage])
    out = [("* no block left on this net: " + line) if (line.split()[:1] and line.split()[0].lower().startswith("x")
           and "cparasitic" in line.split() and line.split()[1] not in used) else line for line in out]
    path = Path(run_dir) / f"tx_slice_{stage}.spice"
    path.write_text("* tx_slice less " + ", ".join(removed) + " (written by benches/lib.py)\n"
                    + "\n".join(out) + "\n")
    return path


# The package model of the supplies (benches/package.spice): the bench's ideal sources Vvcc,
# Vvdd (named as before the package, so that i(vvcc), i(vvdd) are still the IP's pin currents)
# at the board's planes vcc_b, vdd_b and ground, the die's nets vcc_ip, vdd_ip, PACKAGE_VSS.
PACKAGE_VSS = "vss_ip"


PACKAGE_INSTANCE = "xpkg"
PACKAGE_PORT_NETS = ["vcc_b", "vdd_b", "0", "vcc_ip", "vdd_ip", PACKAGE_VSS]   # its ports' nets, in order


def package_lines(vcc_source: str = "{vcc}", vdd_source: str = "{vdd}") -> list[str]:
    """The IP's supplies through the package model: ideal bench sources on the board side, of
    the values vcc_source and vdd_source (a source's value: the corner's parameter, or a ramp)."""
    return [f".include {ROOT / 'benches/package.spice'}",
            "* --- supplies of the IP through the package model (benches/package.spice); the "
            "sources' currents are the IP's pin currents: their power is the energy figure",
            f"Vvcc vcc_b 0 {vcc_source}", f"Vvdd vdd_b 0 {vdd_source}",
            f"{PACKAGE_INSTANCE} " + " ".join(PACKAGE_PORT_NETS) + " package"]


def channel_receiver_lines() -> list[str]:
    """The channel from pad_p, pad_n to the bench receiver at rx_p, rx_n (100 ohm, 200 fF a side)."""
    return [f".include {ROOT / 'channel/channel.spice'}",
            "* --- channel and bench receiver",
            "xch pad_p pad_n rx_p rx_n channel",
            "Crx_p rx_p 0 200f $ receiver pad and ESD",
            "Crx_n rx_n 0 200f",
            "Rrx rx_p rx_n 100 $ receiver termination, 100 ohm differential"]


# ---------------------------------------------------------------- the far end on the exact channel
#
# For a linear, passive channel the far end is fixed by the near-end voltage. A transient under
# gear at a fixed step ceiling evaluates every lumped network at a warped frequency (about
# w (1 + (w h)^2 / 3) at step h, with some damping), so the far end it computes is damped. The
# far end is taken instead through the channel's transfer, made by ngspice's `.ac` (a solve in
# the frequency domain, with no time step), from the transient's near-end record:
#
# | quantity                                   | symbol                          | name in code              | unit |
# |--------------------------------------------|---------------------------------|---------------------------|------|
# | near-end differential voltage (pads)       | v_near(t) = v(pad_p) - v(pad_n) | ``v_near_v``              | V    |
# | far-end differential voltage (receiver)    | v_far(t) = v(rx_p) - v(rx_n)    | ``FarEndRecord.v_far_v``  | V    |
# | transform grid step                        | dt                              | ``FftGrid.dt_s``          | s    |
# | FFT length (a power of two)                | N                               | ``FftGrid.n``             | 1    |
# | frequency of bin j (j = 0 .. N/2)          | f_j = j / (N dt)                | ``FftGrid.f_hz``          | Hz   |
# | the end's taper                            | K samples                       | ``FftGrid.taper_s``       | s    |
# | least zero padding after the taper         | P                               | ``FftGrid.pad_s``         | s    |
# | channel's transfer, ideal sources at pads  | T(f) = V_rx / V_pad             | ``ChannelTransfer.t_of_f``| 1    |
# | transfer at DC (the channel's DC path)     | T(0)                            | ``t_of_f[0]``             | 1    |
# | value held before the record               | v0 = v_near(t_0), or v_held     | ``FarEndRecord.v0_v``     | V    |
# | samples of the record on the grid          | M = floor((t_end - t_0) / dt) + 1 | ``m``                   | 1    |
# | departure from the held value              | x[k] = v_near(t_0 + k dt) - v0, k < M | ``x``               | V    |
# | the taper                                  | x[M-1+i] = x[M-1] (1 + cos(pi i / (K+1))) / 2, i = 1..K; then 0 | ``x`` | V |
# | far end                                    | v_far[k] = T(0) v0 + IFFT(FFT(x) T)[k], k < M | ``v_far_v`` | V    |
# | output samples a transform step            | U (band-limited interpolation)  | ``upsample``              | 1    |
#
# How each edge of the record is handled:
# - Start: the record starts at an operating point, held from long before (v0 = v_near(t_0)),
#   unless the caller names another value held before it (v_held: the lane holds its record's
#   mean, as if balanced data had been sent long before, since the operating point's level held
#   for ever is a disparity no data stream has and the channel remembers it for thousands of UI).
#   v0 is taken out and comes back through T(0), the channel's DC transfer: a record that stays
#   at v0 gives T(0) v0 with no step; with v_held the record starts with a step from v_held to
#   v_near(t_0), which the FFT's periodic record carries as it does any other edge.
# - End: after its last sample x goes back to 0 along a raised cosine (K samples), then stays 0
#   for at least P. What follows the record acts only after its end (the channel is causal); the
#   taper, being smooth, leaves no ringing of a jump before it; and the circular convolution
#   wraps each sample's response onto the record's start only after N - M - K >= P samples, by
#   which time the channel's step response has settled (FFT_PAD_UI).
# - Grid: ngspice records at its own steps; the record is put on the grid by linear
#   interpolation between them (the grid is finer than the lane's step ceiling, so no point of
#   the record is skipped), and the far end is given U times finer by zero-padding its spectrum
#   (band-limited interpolation, exact in the transform's band).
# - Band: the `.ac` runs at every bin f_1 .. f_{N/2}, up to the grid's Nyquist frequency
#   1 / (2 dt); T(0) comes from the same deck's operating point, since `.ac` cannot run at 0 Hz.
# The `.ac` deck (write_transfer_deck) holds the channel and the bench receiver as the caller
# gives them (channel_receiver_lines: the channel from pad_p, pad_n to rx_p, rx_n and the
# receiver) with ideal sources at the pads, +0.5 V and -0.5 V (DC and AC), so that V_rx / V_pad
# is read as v(rx_p) - v(rx_n). The two sides of the channel are identical and uncoupled, so
# the differential transfer does not depend on the common mode. Each bench makes its own T in
# its own run folder (benches share no results).

FFT_POINTS_PER_UI = 32               # transform grid: 3.05 ps, Nyquist 163.84 GHz, where the
                                     # channel with the bench receiver passes under 1e-9 (tests)
# Least zero padding after the taper. The channel's skin branches reach down to about 3 MHz
# (tl.channel: BRANCH_SPAN beyond the fit band's 10 MHz), so its step response settles slowly:
# more than 5 % short of T(0) 60 UI after the step, within 2e-4 of it 3000 UI after
# (tl.channel's equations of the generated netlist with the bench receiver). With 3000 UI a
# PAM4 record 565 UI long, 0.3 V from its held value on average, wraps less than 0.01 mV onto
# itself. tests/test_farend.py holds all three.
FFT_PAD_UI = 3000
# The end's taper back to the held value. A jump to zero at the end rings back onto the record
# through a channel whose T at the grid's Nyquist is not small (the tests' one-pole of 1 GHz:
# with the taper its step response is held to 1e-6 of the step).
FFT_TAPER_UI = 16


def transfer_records(name: str) -> tuple[str, str]:
    """The deck's two records: the operating point's print of T(0), and the .ac's f, Re T, Im T."""
    return f"{name}_dc.txt", f"{name}_ac.txt"


@dataclass(frozen=True)
class FftGrid:
    """The transform's grid: N samples dt apart; after the record, a taper back to the held
    value over taper_s, then at least pad_s of zeros."""
    dt_s: float                      # grid step (s)
    n: int                           # FFT length, a power of two
    taper_s: float                   # the end's taper back to the held value (s)
    pad_s: float                     # least zero padding after the taper (s)

    @property
    def taper_samples(self) -> int:
        return math.ceil(self.taper_s / self.dt_s - 1e-9)

    @property
    def pad_samples(self) -> int:
        return math.ceil(self.pad_s / self.dt_s - 1e-9)

    @property
    def f_hz(self) -> np.ndarray:
        """Bin frequencies f_j = j / (N dt), j = 0 .. N/2 (Hz)."""
        return np.fft.rfftfreq(self.n, self.dt_s)

    @property
    def df_hz(self) -> float:
        """Bin spacing 1 / (N dt) (Hz)."""
        return 1.0 / (self.n * self.dt_s)

    @property
    def nyquist_hz(self) -> float:
        """The grid's Nyquist frequency 1 / (2 dt) (Hz)."""
        return 0.5 / self.dt_s

    def record_samples(self, record_s: float) -> int:
        """M: grid samples of a record record_s long, its first and last included."""
        return math.floor(record_s / self.dt_s + 1e-9) + 1


def fft_grid(record_s: float, dt_s: float = UI_S / FFT_POINTS_PER_UI,
             taper_s: float = FFT_TAPER_UI * UI_S, pad_s: float = FFT_PAD_UI * UI_S) -> FftGrid:
    """The smallest power-of-two grid at step dt_s (s) that holds a record record_s (s) long,
    the taper taper_s (s) and pad_s (s) of zeros after it."""
    if not (record_s > 0 and dt_s > 0 and taper_s >= 0 and pad_s >= 0):
        raise BenchError(f"record {record_s!r} s, step {dt_s!r} s, taper {taper_s!r} s, pad {pad_s!r} s")
    g = FftGrid(dt_s=dt_s, n=16, taper_s=taper_s, pad_s=pad_s)
    samples = g.record_samples(record_s) + g.taper_samples + g.pad_samples
    return FftGrid(dt_s=dt_s, n=1 << max(4, math.ceil(math.log2(samples))), taper_s=taper_s, pad_s=pad_s)


@dataclass(frozen=True)
class ChannelTransfer:
    """T(f) = V_rx / V_pad at the bins of a grid; t_of_f[0] is T(0)."""
    grid: FftGrid
    t_of_f: np.ndarray               # complex, N/2 + 1 values (1)

    def __post_init__(self):
        t = np.asarray(self.t_of_f)
        if t.shape != (self.grid.n // 2 + 1,) or not np.all(np.isfinite(t)):
            raise BenchError(f"transfer of shape {t.shape} (or not finite) on a grid of "
                             f"{self.grid.n // 2 + 1} bins")
        if abs(t[0].imag) > 1e-12 * max(1.0, abs(t[0].real)):
            raise BenchError(f"T(0) = {t[0]} is not real")


@dataclass(frozen=True)
class FarEndRecord:
    """The far end on a uniform grid from the record's first time."""
    t_s: np.ndarray                  # t_0 + k dt / U (s)
    v_far_v: np.ndarray              # far-end differential voltage (V)
    v0_v: float                      # held initial value of the near end (V)


def far_end_from_near_end(t_s, v_near_v, transfer: ChannelTransfer, upsample: int = 1,
                          v_held_v: float | None = None) -> FarEndRecord:
    """v_far = T(0) v0 + IFFT(FFT(v_near - v0) T) on the record's span (the section's table).

    t_s        times of the near-end record, strictly increasing (s); ngspice's own steps
    v_near_v   near-end differential voltage at those times (V)
    transfer   T on the grid the transform runs on
    upsample   output samples a grid step, U >= 1 (band-limited interpolation)
    v_held_v   the value held from long before the record (V); None: v_near_v[0] (an
               operating point)
    """
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v_near_v, dtype=float)
    g = transfer.grid
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("time and near-end columns are missing or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("the near-end record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("the near-end record's time is not strictly increasing")
    if not (isinstance(upsample, int) and upsample >= 1):
        raise BenchError(f"upsample must be a whole number >= 1, got {upsample!r}")
    m = g.record_samples(t[-1] - t[0])
    k_taper = g.taper_samples
    if g.n - m - k_taper < g.pad_samples:
        raise BenchError(f"a record of {m} samples leaves {g.n - m} of the {g.n}-point grid, "
                         f"{k_taper} for the taper and {g.pad_samples} of zeros needed")
    v0 = float(v[0]) if v_held_v is None else float(v_held_v)
    if not np.isfinite(v0):
        raise BenchError(f"the value held before the record is not finite: {v_held_v!r}")
    x = np.zeros(g.n)
    x[:m] = np.interp(t[0] + np.arange(m) * g.dt_s, t, v) - v0
    # the end: a raised cosine from the last sample back to 0 (the held value), then zeros
    x[m:m + k_taper] = x[m - 1] * 0.5 * (1 + np.cos(np.pi * np.arange(1, k_taper + 1) / (k_taper + 1)))
    y_f = np.fft.rfft(x) * transfer.t_of_f
    if upsample > 1:
        # the Nyquist bin of the N-point spectrum stands for +f and -f of the finer one
        y_f[-1] *= 0.5
        y_f = np.concatenate([y_f, np.zeros(g.n * (upsample - 1) // 2, dtype=complex)])
    y = np.fft.irfft(y_f, g.n * upsample) * upsample
    k = (m - 1) * upsample + 1
    return FarEndRecord(t_s=t[0] + np.arange(k) * g.dt_s / upsample,
                        v_far_v=float(transfer.t_of_f[0].real) * v0 + y[:k], v0_v=v0)


# The lane's pad sources in the deck of T: 1 V between pad_p and pad_n, DC and AC.
DIFFERENTIAL_PADS = (("pad_p", 0.5), ("pad_n", -0.5))


def pad_source_lines(sources) -> list[str]:
    """Ideal sources at the pads, (node, volts) each, DC and AC of that value (a negative one
    as its magnitude at 180 degrees)."""
    out = []
    for node, v in sources:
        ac = f"ac {abs(v):g}" + (" 180" if v < 0 else "")
        out.append(f"V{node} {node} 0 dc {v:g} {ac}")
    return out


def write_transfer_deck(run_dir: Path, grid: FftGrid, channel_lines: list[str],
                        name: str = "transfer", sources=DIFFERENTIAL_PADS) -> Path:
    """The deck of T: channel_lines (the channel from the pads to rx_p, rx_n and the
    receiver), ideal sources at the pads (sources: node and volts each; the lane's 1 V between
    pad_p and pad_n by default, one pad at 1 V and the others at 0 for a column of a coupled
    channel: benches/xtalk.py), an operating point for T(0) and an `.ac` at every bin
    f_1 .. f_{N/2} of the grid."""
    n_ac = grid.n // 2
    dc_record, ac_record = transfer_records(name)
    lines = ["trimlevel: the channel's transfer T(f) = V_rx / V_pad, ideal sources at the pads"]
    lines += channel_lines
    lines += ["* --- ideal sources at the pads, DC and AC: "
              + ", ".join(f"{node} {v:g} V" for node, v in sources)]
    lines += pad_source_lines(sources)
    lines += [".save v(rx_p) v(rx_n) $ the receiver only: the .ac keeps no other node",
              ".control",
              "set numdgt=12 $ 12 digits in both records",
              "op $ T(0): the channel's DC path (.ac cannot run at 0 Hz)",
              f"print v(rx_p)-v(rx_n) > {dc_record}",
              f"ac lin {n_ac} {grid.df_hz:.12g} {grid.nyquist_hz:.12g} $ every bin of the "
              f"{grid.n}-point FFT above 0, up to the grid's Nyquist frequency",
              "set wr_singlescale",
              f"wrdata {ac_record} v(rx_p)-v(rx_n)",
              "quit", ".endc", ".end"]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


_TRANSFER_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_transfer(run_dir: Path, grid: FftGrid, name: str = "transfer") -> ChannelTransfer:
    """T from the two records of deck ``name`` in run_dir. A missing record, a line that is not
    three numbers, a row too many or too few, a frequency off the grid's bins, or a value that
    is not finite is a BenchError."""
    run_dir = Path(run_dir)
    dc_path, ac_path = (run_dir / r for r in transfer_records(name))
    if not dc_path.is_file() or not ac_path.is_file():
        raise BenchError(f"{run_dir}: no {dc_path.name} or no {ac_path.name}")
    dc_lines = [ln for ln in dc_path.read_text(errors="replace").splitlines() if ln.strip()]
    m = re.fullmatch(r"\s*v\(rx_p\)-v\(rx_n\)\s*=\s*(" + _TRANSFER_NUM + r")\s*", dc_lines[0]) if len(dc_lines) == 1 else None
    if m is None:
        raise BenchError(f"{dc_path.name}: not one line 'v(rx_p)-v(rx_n) = number': {dc_lines[:2]!r}")
    t_dc = float(m.group(1))
    rows = []
    for ln in ac_path.read_text(errors="replace").splitlines():
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 3:
            raise BenchError(f"{ac_path.name}: a row of {len(parts)} fields: {ln!r}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise BenchError(f"{ac_path.name}: not a number in {ln!r}")
    data = np.array(rows).reshape(-1, 3)
    n_ac = grid.n // 2
    if data.shape[0] != n_ac:
        raise BenchError(f"{ac_path.name}: {data.shape[0]} rows, {n_ac} bins expected")
    if not np.all(np.isfinite(data)) or not np.isfinite(t_dc):
        raise BenchError(f"{run_dir}: the transfer holds a value that is not finite")
    f_bins = grid.f_hz[1:]
    if np.max(np.abs(data[:, 0] - f_bins)) > 1e-6 * grid.df_hz:
        raise BenchError(f"{ac_path.name}: frequencies are not the grid's bins "
                         f"({grid.df_hz:g} Hz apart from {grid.df_hz:g} Hz)")
    t_of_f = np.concatenate([[complex(t_dc, 0.0)], data[:, 1] + 1j * data[:, 2]])
    return ChannelTransfer(grid=grid, t_of_f=t_of_f)


@dataclass(frozen=True)
class TransferRun:
    transfer: ChannelTransfer
    cpu_s: float                     # ngspice's CPU seconds for the deck (s)


def channel_transfer(run_dir: Path, grid: FftGrid, channel_lines: list[str],
                     name: str = "transfer", sources=DIFFERENTIAL_PADS) -> TransferRun:
    """Writes and runs the deck of T in run_dir, and reads T back."""
    deck = write_transfer_deck(run_dir, grid, channel_lines, name, sources)
    cpu_s = run_ngspice(deck, transfer_records(name))
    return TransferRun(transfer=read_transfer(run_dir, grid, name), cpu_s=cpu_s)


@dataclass(frozen=True)
class ExactFarEnd:
    record: FarEndRecord             # the far end on the receiver's grid, POINTS_PER_UI a UI
    cpu_s: float                     # ngspice's CPU seconds for the deck of T (s)


def exact_far_end(run_dir: Path, t_s, v_near_v, name: str = "transfer",
                  v_held_v: float | None = None) -> ExactFarEnd:
    """The far end of a bench's near-end record (v(pad_p) - v(pad_n) at ngspice's steps)
    through the channel and bench receiver of channel_receiver_lines: T from the deck ``name``
    made and run in run_dir, the far end on the receiver's grid (POINTS_PER_UI a UI); v_held_v
    the value held before the record (None: its first value, the operating point)."""
    if POINTS_PER_UI % FFT_POINTS_PER_UI:
        raise BenchError(f"the receiver's {POINTS_PER_UI} points a UI are not a multiple of the "
                         f"transform's {FFT_POINTS_PER_UI}")
    t = np.asarray(t_s, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise BenchError("the near-end record holds no time column")
    run = channel_transfer(run_dir, fft_grid(t[-1] - t[0]), channel_receiver_lines(), name)
    return ExactFarEnd(record=far_end_from_near_end(t, v_near_v, run.transfer,
                                                    upsample=POINTS_PER_UI // FFT_POINTS_PER_UI,
                                                    v_held_v=v_held_v),
                       cpu_s=run.cpu_s)


# ---------------------------------------------------------------- the output side
#
# The output side of the slice (tx_bias, the three tx_idac, tx_drv, tx_coil, both tx_esd, and the
# calibration path) in a bench deck, in two forms:
#  - the slice's own stage drv (slice_output_side: tx_slice less its selectors, converters,
#    clock buffers, muxes and calibration blocks, with the slice's wire loads; the lane's stage
#    drv and the characterisation), into the channel and the bench receiver;
#  - the blocks one by one, wired to bench nets (devices, deck_text: the output-stage benches
#    outstage, mismatch, wake, return_loss, ibis, ami_tables), into the far-end load.
#
# Mismatch draws. For a sample, signoff loads the kit's mismatch sections and sets the seed; a
# draw is fixed by the seed and by the deck's kit devices in their order. Every deck of one
# output-stage bench is built from one device section (``devices``) that depends only on which
# blocks the bench holds, never on the codes, the level or the analysis: codes, static levels,
# sleep and loads are bench sources and ideal bench elements, set by ``alter`` in the deck's
# control section. So a bench's characterisation session and its final measurement session see
# the same devices with the same draws (shared facts of the kit: mismatch draws).
#
# Bench sources of the output-stage benches (outside the IP, each through a real source impedance):
#   codes z, mc, lc, tc   a code source each (``vcode_z`` ..., in code units) decoded into bits by
#                         bench gates (B sources) at 0 / vdd, each bit through 1 kohm
#   static level L        ``vlev`` (0..3) decoded into the D levels of m, l (vcc / vcc - 0.3 V,
#                         msb = L >> 1, lsb = L & 1), each through 150 ohm, the tx_sel4 output
#                         resistance; the tap inputs tm, tl hold the same bits (a long run of one
#                         symbol)
#   DAC references        50 uA each from a bench current source with 1 Mohm across it (outstage,
#                         mismatch), or tx_bias's outputs (wake)
#   tx_zrep's ib          50 uA from a bench current source (outstage, mismatch: their decks hold no
#                         tx_bias, so that the output stage's and replica's figures are of their own
#                         blocks at the nominal currents), or tx_bias's ib_zr in a deck with tx_bias
#   sleep                 ``vsleep`` through 1 kohm
# Far end: each drv pad through its coil (tx_coil) and its tx_esd to a bench pad; the bench pads joined by 100 ohm (the
# far-end receiver's differential termination, as in the drv bench); in a deck with .ac runs, in
# series with a 1 H bench choke so that the .ac sees the far end open while the operating point
# keeps the load.

# the code words' values at the operating point of an output-stage deck: the design codes
# (DESIGN_CODES) with the tap at 0 in every static level, sel 0 and swap 0
STATIC_CODES = {"z": DESIGN_CODES.z, "mc": DESIGN_CODES.mc, "lc": DESIGN_CODES.lc, "tc": 0, "sel": 0, "swap": 0}
DRV_BIAS_A = 150e-6        # tx_drv's ibd: tx_bias's untrimmed ib_drv (tx_drv's header)
CODE_BITS = {"z": 5, "mc": 6, "lc": 6, "tc": 4, "sel": 3, "swap": 1}


def unused_port_ties() -> list[str]:
    """The slice's data, phase and clock ports and its calibration pins, which stage drv leaves
    unconnected inside (it holds no selector, converter, mux or calibration block)."""
    ports = ([f"m{i}" for i in range(32)] + [f"l{i}" for i in range(32)]
             + [f"s{k}" for k in range(8)] + ["cki_p", "cki_n", "ckq_p", "ckq_n"] + CAL_PORTS)
    return [f"Rtie_{p} {p} 0 1meg" for p in ports]


def slice_output_side(run_dir: Path, header: Path, netlist: Path, c: Corner, title: str,
                      channel_dc_ohm: tuple[float, float] | None = None) -> list[str]:
    """Header, cells, the slice's stage drv (bias, DACs, output stage, ESD), supplies, the
    reference current, channel and receiver. Data, code and sleep sources are the caller's.
    channel_dc_ohm: (p, n) the channel's DC resistances (read_channel_dc), which then stand for
    it: a deck of operating points only sees its DC path."""
    part = partial_slice("drv", run_dir)
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'blocks/tx_mux4.spice'}", f".include {part}",
             "* --- supplies of the IP", "Vvcc vcc_ip 0 {vcc}", "Vvdd vdd_ip 0 {vdd}",
             "* --- bench reference current (100 uA, 1 Mohm source impedance), from a vdd-domain"
             " bench supply: tx_slice's ESD on iref has its up diode to vdd",
             f"Vbvdd bvdd 0 {c.vdd}", "Iref bvdd iref 100u", "Rref bvdd iref 1Meg"]
    lines += unused_port_ties()
    lines += bias_stand_in_loads("drv")
    lines.append(slice_instance(STAGE_CUT_NETS["drv"], "tx_slice_part"))
    rx = channel_receiver_lines()
    if channel_dc_ohm is not None:
        if [ln.split()[0] for ln in rx[:3]] != [".include", "*", "xch"]:
            raise BenchError("channel_receiver_lines is not include, comment, channel: "
                             "its DC path cannot stand in")
        rp, rn = channel_dc_ohm
        rx = [f"* --- the channel's DC path (char_chdc.sp: its inductors short, its capacitors open, "
              f"its lossless line a through path) and the bench receiver",
              f"Rchdc_p pad_p rx_p {rp:.9g}", f"Rchdc_n pad_n rx_n {rn:.9g}"] + rx[3:]
    lines += rx
    return lines


def subckt_ports(block: str) -> list[str]:
    """Ports of blocks/<block>.spice's .subckt <block>, continuation lines included."""
    path = ROOT / "blocks" / f"{block}.spice"
    if not path.is_file():
        raise BenchError(f"output side: block {block} is not built ({path.relative_to(ROOT)} is missing)")
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == block:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                nw = nxt.split()
                if not nw or nw[0] != "+":
                    break
                ports += nw[1:]
            return [p for p in ports if "=" not in p]
    raise BenchError(f"output side: {path.relative_to(ROOT)} holds no .subckt {block}")


def instance(inst: str, block: str, nets: dict) -> str:
    """X line of block with each port mapped by ``nets`` (a port missing there stops the bench,
    so that a block whose ports changed is not wired by guess)."""
    ports = subckt_ports(block)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"output side: no bench net for port(s) {missing} of {block}")
    return f"{inst} " + " ".join(nets[p] for p in ports) + f" {block}"


def block_exists(block: str) -> bool:
    return (ROOT / "blocks" / f"{block}.spice").is_file()


DRV_NETS = {"pad_p": "pad_p", "pad_n": "pad_n", "m_p": "m_p", "m_n": "m_n", "l_p": "l_p",
            "l_n": "l_n", "tm_p": "tm_p", "tm_n": "tm_n", "tl_p": "tl_p", "tl_n": "tl_n",
            "ibm": "ibm", "ibl": "ibl", "ibt": "ibt", "ibd": "ibd", "sleep": "sleep", "vcc": "vcc",
            "vdd": "vdd", "vss": "vss", **{f"z{b}": f"z{b}" for b in range(5)}}
BIAS_NETS = {"iref": "iref", "sleep": "sleep", "ib_c2c": "ib_c2c", "ib_ck": "ib_ck",
             "ib_mux": "ib_mux", "ib_dm": "irm", "ib_dl": "irl", "ib_dt": "irt", "ib_drv": "ibd",
             "ib_zr": "ibz", "vcc": "vcc", "vdd": "vdd", "vss": "vss"}


def dac_nets(code: str, iref: str, iout: str) -> dict:
    bits = {f"c{b}": (f"{code}{b}" if b < CODE_BITS[code] else "vss") for b in range(6)}
    return {**bits, "iref": iref, "iout": iout, "vdd": "vdd", "vss": "vss"}


@dataclass(frozen=True)
class Holds:
    """Which blocks a bench's decks hold (fixes the device section). Every deck holds the
    output stage (the DACs, tx_drv, tx_coil, both tx_esd); ``cal`` adds the calibration path after it
    (tx_zrep with its bench precision resistor, tx_sense, tx_cmp, tx_ladder); ``bias`` puts
    tx_bias ahead of it (the wake bench)."""
    cal: bool = False
    bias: bool = False
    sense_on_pad: bool = False  # tx_sense with the output stage (it loads pad_p, pad_n), not with the path


def devices(h: Holds) -> list[str]:
    """The kit devices of a bench's decks, in one fixed order: the output stage first, then the
    calibration path. A deck without the calibration path is then the prefix of one with it: a
    kit device added after another leaves that one's draw as it was (shared facts of the kit:
    mismatch draws), so the output stage draws the same in both, and the calibration path's
    devices draw numbers of their own."""
    out = ["* --- the IP's blocks (kit devices; the same section, in the same order, in every"
           " deck of this bench, the calibration path last)"]
    if h.bias:
        out.append(instance("xbias", "tx_bias", BIAS_NETS))
    out.append(instance("xdacm", "tx_idac", dac_nets("mc", "irm", "ibm")))
    out.append(instance("xdacl", "tx_idac", dac_nets("lc", "irl", "ibl")))
    out.append(instance("xdact", "tx_idac", dac_nets("tc", "irt", "ibt")))
    out.append(instance("xdrv", "tx_drv", DRV_NETS))
    out += coil_and_esd_devices()
    if h.sense_on_pad:
        out.append(sense_device())
    if h.cal:
        out += cal_devices(with_sense=not h.sense_on_pad)
    return out


LADDER_TAPS = ["t0", "t1", "t2", "t3"]     # targets of static levels 0..3 (tx_ladder's taps)

# The pads' series coils (tx_coil) between the stage's pads pad_p, pad_n and the coils' pad
# sides padc_p, padc_n, where tx_esd's core sits; tx_esd's pad is the bench pad padb_p, padb_n.
COIL_NETS = {"drv_p": "pad_p", "pad_p": "padc_p", "drv_n": "pad_n", "pad_n": "padc_n", "sub": "vss"}


def coil_and_esd_devices(esd_p_supplies: tuple[str, str] = ("vcc", "vss")) -> list[str]:
    """tx_coil and the two tx_esd of the output side (pad_p's tx_esd on the supplies given: the
    IBIS bench puts ammeters in its legs)."""
    vp, gp = esd_p_supplies
    return [instance("xcoil", "tx_coil", COIL_NETS),
            instance("xesdp", "tx_esd", {"pad": "padb_p", "core": "padc_p", "vcc": vp, "vss": gp}),
            instance("xesdn", "tx_esd", {"pad": "padb_n", "core": "padc_n", "vcc": "vcc", "vss": "vss"})]


def sense_device() -> str:
    """tx_sense as the calibration contract wires it: pad_p and pad_n are tx_drv's pads on the
    coils' stage side (bench nets pad_p, pad_n; drv_p, drv_n in tx_slice), read differentially."""
    taps = {t: t for t in LADDER_TAPS}
    return instance("xsense", "tx_sense", {"pad_p": "pad_p", "pad_n": "pad_n", "rep": "rep",
                                           "ext": "ext", **taps,
                                           "sel0": "sel0", "sel1": "sel1", "sel2": "sel2",
                                           "swap": "swap0", "in_p": "cin_p", "in_n": "cin_n",
                                           "vcc": "vcc", "vdd": "vdd", "vss": "vss"})


def cal_devices(with_sense: bool = True) -> list[str]:
    """tx_zrep, tx_sense, tx_cmp and tx_ladder, wired as the calibration contract says: tx_sense
    reads pad_p, pad_n, rep, ext and the taps; its outputs feed tx_cmp."""
    z = {f"z{b}": f"z{b}" for b in range(5)}
    taps = {t: t for t in LADDER_TAPS}
    sup = {"vcc": "vcc", "vdd": "vdd", "vss": "vss"}
    out = [instance("xzrep", "tx_zrep", {"rep": "rep", "ext": "ext", "ib": "ibz", **z, **sup})]
    if with_sense:
        out.append(sense_device())
    out += [instance("xcmp", "tx_cmp", {"in_p": "cin_p", "in_n": "cin_n", "clk": "cclk",
                                        "out_p": "cout_p", "out_n": "cout_n", "dec": "cout_dec",
                                        "vdd": "vdd", "vss": "vss"}),
            instance("xlad", "tx_ladder", {"top": "vcc", "bot": "vss", **taps})]
    return out


def cal_sources(ib_from_bench: bool = True) -> list[str]:
    """Bench side of the calibration path: the precision resistor (with a bench offset source
    ``vextos`` in series, zero except in the comparator's offset search), tx_zrep's ib (from a
    bench supply unless ``ib_from_bench`` is false: then tx_bias's ib_zr drives it), the
    comparator clock (low at the operating point) and the loads of its outputs."""
    h = CMP_CLK_HIGH_S
    ib = ([f"Iibz bvcc ibz {ZREP_IB_A:g} $ tx_zrep's ib, from a bench supply (no tx_bias in this deck)",
           "Ribz bvcc ibz 1Meg"] if ib_from_bench else ["* tx_zrep's ib: tx_bias's ib_zr (net ibz)"])
    return ["* --- calibration path, bench side",
            "Vextos extt vcc dc 0 $ bench offset (ext raised by its value) in series with the precision resistor",
            f"Rext extt ext {EXT_OHM:g} $ bench precision resistor",
            "Vbvcc bvcc 0 {vcc}"] + ib + [
            f"Vcclk cclks 0 pulse(0 {{vdd}} 5n 50p 50p {h * 1e9:.2f}n {CMP_CLK_PERIOD_S * 1e9:.2f}n)",
            "Rcclk cclks cclk 200 $ a logic output",
            "Ccop cout_p 0 5f $ a flip-flop input of the logic",
            "Ccon cout_n 0 5f", "Ccod cout_dec 0 5f $ the decided output, a flip-flop input too"]


# The DAC codes whose bits ramp between whole codes (so that a dc sweep of the code in
# substeps lets Newton follow from point to point, as benches.characterise's static deck does); at a
# whole code every bit is at 0 or vdd exactly, as a stepped decode gives. z's level shifters
# are latches, which a ramp would hold near their trip point (docs/failures.md), so z, sel and
# swap step.
RAMP_CODES = ("mc", "lc", "tc")
CODE_SUBSTEPS = 4          # substeps a code in the pad_p sweeps against mc and lc


def _bit_of(k: str, b: int) -> str:
    """Bit b of the whole number k (an expression): floor(k / 2^b) - 2 floor(k / 2^(b+1)),
    k offset by a half so that no floor sits on its step."""
    return f"(floor(({k}+0.5)/{2 ** b})-2*floor(({k}+0.5)/{2 ** (b + 1)}))"


def code_bit_expr(code: str, b: int) -> str:
    """The B-source value of bit b of code word ``code`` (v(<code>code) in code units)."""
    v = f"v({code}code)"
    if code not in RAMP_CODES:
        # bit b of round(code): floor(c / 2^b) - 2 floor(c / 2^(b+1)), c offset by 0.25
        c = f"({v}+0.25)"
        return f"{{vdd}}*(floor({c}/{2 ** b})-2*floor({c}/{2 ** (b + 1)}))"
    # k = the whole code at or below v, f = the fraction above it: bit(k) + f (bit(k+1) - bit(k))
    k = f"floor({v}+1e-6)"
    f = f"max({v}-{k},0)"
    lo, hi = _bit_of(k, b), _bit_of(f"{k}+1", b)
    return f"{{vdd}}*({lo}+{f}*({hi}-{lo}))"


def code_sources(h: Holds, only: tuple[str, ...] | None = None) -> list[str]:
    """The code sources of the deck of ``h``; ``only`` keeps the code words it names (a deck
    that holds tx_drv without the DACs has the termination code z alone)."""
    if only is not None and not set(only) <= set(CODE_BITS):
        raise BenchError(f"output side: no code words {sorted(set(only) - set(CODE_BITS))}")
    out = ["* --- codes: a source per code word, decoded by bench gates into bits at 0 / vdd"
           f" (the bits of {', '.join(RAMP_CODES)} ramp between whole codes)"]
    for code, n in CODE_BITS.items():
        if code in ("sel", "swap") and not (h.cal or h.sense_on_pad):
            continue
        if only is not None and code not in only:
            continue
        out.append(f"Vcode_{code} {code}code 0 dc {STATIC_CODES[code]}")
        for b in range(n):
            out.append(f"B{code}{b} {code}{b}s 0 V = {code_bit_expr(code, b)}")
            out.append(f"R{code}{b} {code}{b}s {code}{b} {CODE_SOURCE_OHM}")
    return out


LEVEL_SUBSTEPS = 4         # substeps a level in the sweeps of the four static levels


def level_bit_expr(bit: int) -> str:
    """Bit ``bit`` (1: msb, 0: lsb) of the static level, from v(lev): at a whole level, that
    level's bit exactly; between two whole levels a straight line from the one to the other
    (a sweep of vlev in substeps moves the data inputs gradually, so that Newton follows)."""
    k = "floor(v(lev)+1e-6)"
    f = f"max(v(lev)-{k},0)"
    lo, hi = _bit_of(k, bit), _bit_of(f"{k}+1", bit)
    return f"({lo}+{f}*({hi}-{lo}))"


def level_sources() -> list[str]:
    """Static level L from vlev: msb = L >> 1 on m and tm, lsb = L & 1 on l and tl (ramping
    between whole levels, level_bit_expr)."""
    out = ["* --- static level L = 2 msb + lsb from vlev (0..3), D levels referred to vcc",
           "Vlev lev 0 dc 0"]
    msb = level_bit_expr(1)
    lsb = level_bit_expr(0)
    for name, bit in (("m", msb), ("tm", msb), ("l", lsb), ("tl", lsb)):
        out.append(f"B{name}p {name}_ps vcc V = -{D_SWING_V}*(1-{bit})")
        out.append(f"B{name}n {name}_ns vcc V = -{D_SWING_V}*{bit}")
        out.append(f"R{name}p {name}_ps {name}_p {FULLRATE_SOURCE_OHM}")
        out.append(f"R{name}n {name}_ns {name}_n {FULLRATE_SOURCE_OHM}")
    return out


def supplies_and_refs(h: Holds, sleep_source: str = "dc 0") -> list[str]:
    out = ["* --- supplies", "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
           f"Vsleep sleeps 0 {sleep_source}", f"Rsleep sleeps sleep {CODE_SOURCE_OHM}"]
    if h.bias:
        out += ["* --- bias reference: 100 uA from a bench supply, 1 Mohm across it",
                "Vbvdd bvdd 0 {vdd}", "Iref bvdd iref 100u", "Rref bvdd iref 1Meg"]
        for net in ("ib_c2c", "ib_ck", "ib_mux"):
            out.append(f"Rsi_{net} {net} 0 {BIAS_STAND_IN_OHM[net]} $ stand-in load of its users")
        if not h.cal:
            out.append(f"Rsi_ibz ibz 0 {BIAS_STAND_IN_OHM['ib_zr']} $ stand-in load of tx_zrep's ib"
                       " (ib_zr), with no tx_zrep in this deck")
    else:
        out.append("* --- DAC references: 50 uA bench sources, 1 Mohm across each")
        for ref in ("irm", "irl", "irt"):
            out += [f"I{ref} 0 {ref}b {DAC_REF_A}", f"R{ref} {ref}b 0 1meg", f"R{ref}w {ref}b {ref} 1"]
        out += ["* --- tx_drv's untrimmed bias (tx_bias's ib_drv in the slice): a bench source, 1 Mohm across it",
                f"Iibd 0 ibdb {DRV_BIAS_A}", "Ribd ibdb 0 1meg", "Ribdw ibdb ibd 1"]
    return out


def far_end(choke: bool) -> list[str]:
    """The far-end load; with ``choke`` (decks with .ac only) behind a 1 H bench choke, which
    a transient must not have (its L/R of 5 ms would hold the load current through a sleep)."""
    if not choke:
        return ["* --- far end: 100 ohm across the bench pads", f"Rload padb_p padb_n {FAR_END_OHM}"]
    return ["* --- far end: 100 ohm across the bench pads behind a 1 H bench choke (open in .ac)",
            f"Rload padb_p lmid {FAR_END_OHM}", "Lload lmid padb_n 1",
            "* ac test currents into the bench pads (zero except in .ac)",
            "Iinjp 0 padb_p dc 0 ac 1", "Iinjn 0 padb_n dc 0 ac 0"]


def deck_text(title: str, h: Holds, control: list[str], sleep_source: str = "dc 0",
              choke: bool = False, method: str = "gear", extra: list[str] = ()) -> str:
    """The deck: models, cells, the device section of ``h``, the bench sources and loads, and
    the control lines. ``method``: the integration method of its transients (gear for the
    stiff HBT and pad nodes; trap where gear stalled, docs/failures.md)."""
    files = signoff_files("output side")
    lines = [title, f".include {files.header}", f".include {files.netlist}"]
    lines += devices(h)
    lines += supplies_and_refs(h, sleep_source) + code_sources(h) + level_sources() + far_end(choke)
    if h.cal:
        lines += cal_sources(ib_from_bench=not h.bias)
    elif h.sense_on_pad:
        lines += ["* --- tx_sense's other inputs and outputs, with the calibration path not in this deck"
                  " (sel 0: every switch off)"]
        lines += [f"Rst_{n} vcc {n} 2k" for n in ["rep", "ext"] + LADDER_TAPS]
        lines += ["Rst_cin_p cin_p 0 1Meg", "Rst_cin_n cin_n 0 1Meg"]
    lines += list(extra)
    lines += [f".options method={method}", ".control"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
