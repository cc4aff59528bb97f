"""The bench library: what every bench of benches/ shares.

- The run's environment, read strictly: a signoff variable that is missing is an error, never a
  default corner (``env``, ``corner_from_env``, ``seed_from_env``, ``run_folder``,
  ``signoff_files``).
- One ``Corner``, one ``Codes`` (the slice's trim codes, with their ranges) and the design codes.
- One ngspice runner with one failure rule (``run_ngspice``, ``ngspice_failures``), returning
  ngspice's CPU seconds, and one reader of ngspice's wrdata records (``read_wrdata``).
- One ``BenchError``: a bench that cannot run, or a record that cannot be read, stops with it
  (a SystemExit: uncaught, its message goes to stderr and the exit status is 1).
- The shared constants and the deck parts of the slice that the lane and the characterisation
  both use (bench stimulus, the slice's stages, the channel and bench receiver).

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

import os
import resource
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
# Transient step ceiling of the lane and of the characterisation's pulse deck. ngspice's
# truncation-error control sets the step on the edges; the ceiling holds between them. Over the
# first 6 ns of the tt lane, 5 ps against 2 ps moved the far-end waveform by 3.4 mV rms (15.8 mV
# at most, mostly a 1 ps shift) and cut the CPU time by 43 %; 10 ps stopped ngspice with a time
# step too small 66 ps in (docs/failures.md).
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
    A failure raises BenchError."""
    deck = Path(deck)
    names = [products] if isinstance(products, str) else list(products)
    if not names:
        raise BenchError(f"{deck.name}: no output file named, so a run that writes nothing would pass")
    for name in names:
        (deck.parent / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError(f"{deck.name}: ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bad = ngspice_failures(log.read_text(errors="replace"))
    missing = [name for name in names if not (deck.parent / name).exists()]
    if proc.returncode != 0 or bad or missing:
        why = [f"exit {proc.returncode}"] + [f"no {name}" for name in missing] + bad[:10]
        raise BenchError(f"{deck.name}: ngspice failed (" + "; ".join(why) + f"); see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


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

def pwl(times_s, values, edge_s) -> str:
    """PWL points of a stepped waveform: value k from times_s[k], edges of edge_s."""
    pts = [(0.0, values[0])]
    for t, v_prev, v in zip(times_s[1:], values[:-1], values[1:]):
        if v != v_prev:
            pts.append((t - edge_s / 2, v_prev))
            pts.append((t + edge_s / 2, v))
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in pts)


def pulse(low, high, t50_s, edge_s, width_s, period_s) -> str:
    """PULSE source whose first rising 50 % crossing is at t50_s; width_s between 50 % points."""
    td = t50_s - edge_s / 2
    return (f"PULSE({low} {high} {td * 1e12:.3f}p {edge_s * 1e12:.1f}p {edge_s * 1e12:.1f}p "
            f"{(width_s - edge_s) * 1e12:.3f}p {period_s * 1e12:.3f}p)")


# ---------------------------------------------------------------- the slice and its stages

CAL_STATIC_INPUTS = ["sel0", "sel1", "sel2", "swap", "cmp_clk"]   # held low in data
CAL_PORTS = CAL_STATIC_INPUTS + ["cmp_out", "ext"]                  # tx_slice's calibration pins


def slice_instance(extra_ports=(), cell="tx_slice") -> str:
    """The X line of tx_slice (or a part of it with the cut nets as extra ports)."""
    ports = (["pad_p", "pad_n"] + [f"m{i}" for i in range(32)] + [f"l{i}" for i in range(32)]
             + [f"s{k}" for k in range(8)] + ["cki_p", "cki_n", "ckq_p", "ckq_n", "iref"]
             + [f"z{b}" for b in range(5)] + [f"mc{b}" for b in range(6)]
             + [f"lc{b}" for b in range(6)] + [f"tc{b}" for b in range(4)]
             + CAL_PORTS + ["sleep", "vcc_ip", "vdd_ip", "0"] + list(extra_ports))
    out, line = [], "xtx"
    for p in ports:
        if len(line) > 90:
            out.append(line)
            line = "+"
        line += " " + p
    out.append(line + " " + cell)
    return "\n".join(out)


# Stages that swap the slice's blocks in one group at a time: the blocks named are taken out of
# tx_slice and the nets they drove are driven by bench stand-ins (ideal sources through the
# output resistance of the block they stand for).
# The two seed stages serve the operating point of the lane's stage full only (benches/lane.py,
# seed_nodes): "core" is the slice less its output stage, DACs and ESD, with the selectors'
# outputs held at what the open gate passes at t = 0; "out" is the output stage, DACs, ESD and
# channel, driven at the core's mux outputs, with the calibration blocks (tx_sense reads the
# output stage's pad).
# The calibration blocks, static in data, are in stage full and seed_out only: the stages
# drv and mux (and the model's characterisation, which uses stage drv) leave them out, with a
# stand-in load on ib_zr.
MUX_OUTPUTS = ["m_p", "m_n", "l_p", "l_n", "tm_p", "tm_n", "tl_p", "tl_n"]
SELECTOR_OUTPUTS = [f"y{pl}{j}" for pl in "ml" for j in range(4)]
CAL_BLOCKS = ("tx_zrep", "tx_ladder", "tx_sense", "tx_cmp")
STAGE_REMOVED = {
    "drv": ("tx_sel8", "tx_c2c", "tx_ckbuf", "tx_mux4") + CAL_BLOCKS,   # full-rate streams from the bench
    "mux": ("tx_sel8", "tx_c2c") + CAL_BLOCKS,                           # 2.56 Gb/s CML streams from the bench
    "full": (),
    "seed_core": ("tx_sel8", "tx_drv", "tx_idac", "tx_esd") + CAL_BLOCKS,
    "seed_out": ("tx_sel8", "tx_c2c", "tx_ckbuf", "tx_mux4"),
}
STAGE_CUT_NETS = {
    "drv": MUX_OUTPUTS + ["ib_c2c", "ib_ck", "ib_mux", "ib_zr"],
    "mux": [f"d{pl}{j}_{s}" for pl in "ml" for j in range(4) for s in "pn"] + ["ib_c2c", "ib_zr"],
    "full": [],
    "seed_core": SELECTOR_OUTPUTS + ["ib_dm", "ib_dl", "ib_dt", "ib_drv", "ib_zr"],
    "seed_out": MUX_OUTPUTS + ["ib_c2c", "ib_ck", "ib_mux"],
}
# stand-in loads for bias outputs whose users are taken out: about 0.6 V at the nominal current
# (ib_zr: 1.1 V, where tx_zrep's hv NMOS diode sits)
BIAS_STAND_IN_OHM = {"ib_c2c": 1500, "ib_ck": 6000, "ib_mux": 330,
                     "ib_dm": 6000, "ib_dl": 6000, "ib_dt": 6000, "ib_drv": 4000, "ib_zr": 22000}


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
        if words[0].lower().startswith("x") and words[-1] in removed:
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


def channel_receiver_lines() -> list[str]:
    """The channel from pad_p, pad_n to the bench receiver at rx_p, rx_n (100 ohm, 200 fF a side)."""
    return [f".include {ROOT / 'channel/channel.spice'}",
            "* --- channel and bench receiver",
            "xch pad_p pad_n rx_p rx_n channel",
            "Crx_p rx_p 0 200f $ receiver pad and ESD",
            "Crx_n rx_n 0 200f",
            "Rrx rx_p rx_n 100 $ receiver termination, 100 ohm differential"]
