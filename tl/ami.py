"""Host of the IBIS-AMI transmitter model (ami/trimlevel_tx.cpp) for the lane's comparison.

The library is loaded and run through pyibis-ami (pyibisami.ami.model.AMIModel and
AMIModelInitializer, the parameters from its .ami file through pyibisami's
AMIParamConfigurator), as an IBIS-AMI simulator would:

 1. the analog channel's impulse response h(t): the IBIS buffer (a Thevenin source of 100 ohm
    differential whose emf steps by twice the reference swing, so that a 100 ohm load at the pads
    sees the reference swing; its edge ideal, a step in one sample, since the AMI model carries
    the measured edges) with its C_comp a side at the pads (the IBIS file's, ibis_c_comp: pad,
    ESD and the extracted stage; the tests' default is the specification's 200 fF of pad and
    ESD), the project's channel model (tl.channel: the ABCD of the generated netlist), and the
    bench receiver (100 ohm differential, 200 fF a side);
 2. AMI_Init with h (the library returns h through its linear part) and the parameters;
 3. AMI_GetWave on the PAM4 stimulus of the lane's symbols (IBIS 7's Tx levels -1/2, -1/6,
    +1/6, +1/2), which returns the pad voltage over the reference swing;
 4. the far-end waveform, GetWave's output convolved with h, on the lane's grid (POINTS_PER_UI
    samples a UI); the sub-eyes measured by tl.eye with the lane's receiver, skip and count.
    The lane bench also runs GetWave's output as the buffer's emf through its own channel deck
    in ngspice with its own solver settings (far_end_spice), which is the figure it holds to the
    row: the transistor lane's 5 ps step ceiling under gear damps the channel's response (on the
    behavioural stand-in, 105.8 mV of smallest sub-eye at 5 ps against 114.9 mV at 1 ps), and the
    comparison is then of the model, not of the two solvers; the exact channel's figure is
    printed beside it.

Equations (each side of the pair is a single-ended 50 ohm line to ground, uncoupled, as in
tl.channel; for a differential drive each side sees half of every differential element):

| quantity                                   | equation                                          | name in code     | unit |
|--------------------------------------------|---------------------------------------------------|------------------|------|
| source, a side                             | R_s = 100 ohm / 2                                  | R_SOURCE_OHM / 2 | ohm  |
| pad and ESD, a side                        | C_pad = 200 fF                                     | C_PAD_F          | F    |
| receiver load, a side                      | R_L = 100 ohm / 2, C_rx = 200 fF                   | R_LOAD_OHM / 2   | ohm  |
| chain, a side                              | [[1, R_s],[0, 1]] [[1, 0],[jwC_pad, 1]] ABCD_ch    | chain_abcd       | -    |
|                                            | [[1, 0],[jwC_rx, 1]]                              |                  |      |
| emf to far-end voltage, a side             | H(f) = 1 / (A + B / R_L)                           | side_transfer    | 1    |
| IBIS buffer emf (differential)             | e(t) = 2 S_ref x(t), x the AMI output              |                  | V    |
| far-end differential voltage               | v(t) = 2 S_ref (H * x)(t)                          |                  | V    |
| analog impulse response                    | h(t) = 2 S_ref IFFT[H](t)                          | analog_impulse   | V/s  |
| far-end waveform                           | v[k] = x[0] sum h dt + sum_j (x[j] - x[0]) h[k-j] dt | far_end        | V    |

(x[0], the output's value before the waveform starts, is taken as held since long before, so
that the start carries no step from 0.)
"""

from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tl import channel, eye
from tl.link import POINTS_PER_UI, UI_S   # the unit interval, the lane's receiver grid

ROOT = Path(__file__).resolve().parents[1]
R_SOURCE_OHM = 100.0                 # IBIS buffer: differential source resistance (the slice's termination)
C_PAD_F = 200e-15                    # pad and ESD a side (specification)
R_LOAD_OHM = 100.0                   # bench receiver: differential termination
C_RX_F = 200e-15                     # bench receiver: pad and ESD a side
IMPULSE_SAMPLES = 1 << 16            # h(t) length: 1024 UI at 64 a UI (100 ns), past the lane's record
                                     # (the ladder's slowest dielectric branches reach tens of ns)
ROOT_NAME = "trimlevel_tx"
AMI_DIR = ROOT / "build/ami"
TABLES = ROOT / "ami/tl_tables.h"
STANDIN_TABLES = ROOT / "tests/cases/ami_tables_standin.h"
CORNER_COLUMN = {"tt": "typ", "ss": "min", "ss_cold": "min", "ff": "max"}
WAKE_STATES = ("asleep", "waking", "awake")


class AmiError(RuntimeError):
    """The library would not build, load or initialise, or refused its parameters."""


# ---------------------------------------------------------------- the library

def build_library(tables: Path = TABLES, out_dir: Path = AMI_DIR) -> Path:
    """`make ami` with these tables into out_dir; returns the library's path."""
    tables, out_dir = Path(tables).resolve(), Path(out_dir).resolve()
    proc = subprocess.run(["make", "-s", "-C", str(ROOT), "ami", f"AMI_TABLES={tables}",
                           f"AMI_DIR={out_dir}"], capture_output=True, text=True)
    lib = out_dir / "trimlevel_tx.so"
    if proc.returncode != 0 or not lib.is_file():
        raise AmiError(f"make ami (tables {tables}) failed (exit {proc.returncode}):\n"
                       f"{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return lib


def column_of(corner: str) -> str:
    """The tables' column of a signoff corner: tt typ, ss and ss_cold min (the slow column), ff max."""
    if corner not in CORNER_COLUMN:
        raise AmiError(f"corner {corner!r} has no column in the AMI tables ({', '.join(CORNER_COLUMN)})")
    return CORNER_COLUMN[corner]


@dataclass
class Session:
    """An initialised model: the pyibisami AMIModel, what AMI_Init returned, and its message."""
    model: object
    init_out: np.ndarray             # AMI_Init's impulse response (V/s)
    message: str
    getwave_codes: list              # AMI_GetWave's return values, one a block (see get_wave)


def _recording(fn, restype, codes: list):
    """A ctypes entry point that records each call's return value in codes: pyibis-ami's
    AMIModel calls AMI_Init and AMI_GetWave and drops what they return, so that a refusal (0)
    would otherwise pass unseen (a refused AMI_Init then leaves GetWave returning its stimulus
    unchanged, with no error)."""
    fn.restype = restype

    def call(*args):
        rc = fn(*args)
        codes.append(int(rc))
        return rc
    return call


def initialise(lib: Path, h: np.ndarray, dt_s: float, *, tap_code: int, msb_code: int, lsb_code: int,
               wake_state: str = "awake", corner: str = "typ", ui_s: float = UI_S,
               extra: dict | None = None) -> Session:
    """AMI_Init through pyibisami: the parameters from the .ami file beside the library, set to
    these values (pyibisami's configurator checks them against the .ami's ranges and lists first;
    ``extra`` adds raw parameters past it, for the library's own checks). corner is the IBIS
    simulation corner (typ, min, max), which picks the .ami's Corner parameter ``corner`` as a
    simulator does. AMI_Init's return value, its handle and its message are all checked: any of
    them saying refused raises AmiError."""
    import ctypes
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    lib = Path(lib)
    ami_file = lib.with_suffix(".ami")
    if not ami_file.is_file():
        raise AmiError(f"{ami_file}: no .ami file beside the library")
    cfg = AMIParamConfigurator(ami_file.read_text())
    if cfg.ami_parsing_errors:      # errors and warnings both (a property in pyibisami 10.1.0)
        raise AmiError(f"{ami_file}: pyibisami reports " + "; ".join(cfg.ami_parsing_errors))
    try:
        cfg.sim_corner = corner
    except Exception as err:      # traits' TraitError: not typ, min or max
        raise AmiError(f"pyibisami refuses the simulation corner {corner!r}: {err}") from err
    values = {"tap_code": tap_code, "msb_code": msb_code, "lsb_code": lsb_code, "wake_state": wake_state}
    try:
        for name, v in values.items():
            cfg.set_param_val(["Model_Specific", name], v)
    except Exception as err:      # traits' TraitError, ValueError: out of the .ami's range or list
        raise AmiError(f"pyibisami refuses {name} = {v!r}: {err}") from err
    params = dict(cfg.input_ami_params)
    params.update(extra or {})
    try:
        model = AMIModel(str(lib))
    except OSError as err:
        raise AmiError(f"{lib}: does not load ({err})") from err
    init_codes: list = []
    getwave_codes: list = []
    model._amiInit = _recording(model._amiInit, ctypes.c_long, init_codes)
    if model._amiGetWave is not None:
        model._amiGetWave = _recording(model._amiGetWave, ctypes.c_long, getwave_codes)
    init = cfg.get_init(ui_s, dt_s, np.asarray(h, dtype=float), ami_params=params)
    model.initialize(init)
    msg = (model.msg or b"").decode(errors="replace")
    if init_codes != [1] or not model._ami_mem_handle or msg.startswith(f"{ROOT_NAME}: error"):
        rc = init_codes[-1] if init_codes else "nothing (not called)"
        raise AmiError(f"AMI_Init refused (returned {rc}): {msg or '(no message)'}")
    return Session(model=model, init_out=np.array(model.initOut), message=msg, getwave_codes=getwave_codes)


def get_wave(session: Session, wave_in: np.ndarray, bits_per_call: int = 0) -> np.ndarray:
    """AMI_GetWave through pyibisami, in blocks of bits_per_call UI (0: the impulse's length);
    a block that AMI_GetWave refuses (its return value 0, or its status not ok) raises AmiError
    with the model's status."""
    codes = session.getwave_codes
    del codes[:]
    out, _, params_out = session.model.getWave(np.asarray(wave_in, dtype=float), bits_per_call=bits_per_call)
    for k, (rc, p) in enumerate(zip(codes, params_out)):
        if rc != 1 or p != f'({ROOT_NAME} (status "ok"))':
            raise AmiError(f"AMI_GetWave refused block {k} (returned {rc}): {p}")
    if len(codes) != len(params_out):
        raise AmiError(f"AMI_GetWave: {len(codes)} return values for {len(params_out)} blocks")
    out = np.asarray(out)
    if out.shape != np.shape(wave_in) or not np.all(np.isfinite(out)):
        raise AmiError("AMI_GetWave returned a waveform of another length or not finite")
    return out


# ---------------------------------------------------------------- the analog channel

IBIS_FILE = ROOT / "ibis/trimlevel.ibs"
IBIS_MODEL = "trimlevel_tx"
IBIS_COLUMN = {"typ": 0, "min": 1, "max": 2}


def ibis_c_comp(column: str, ibs: Path = IBIS_FILE) -> float:
    """The IBIS buffer's C_comp (F) of the tables' column (typ, min, max), read from the project's
    IBIS file by pyibis-ami's parser: the transmitter's own capacitance at each pad (pad, ESD and
    the extracted stage), which an IBIS-AMI simulator puts in the analog channel."""
    from pyibisami.ibis.parser import parse_ibis_file
    if column not in IBIS_COLUMN:
        raise AmiError(f"column {column!r} is not one of {', '.join(IBIS_COLUMN)}")
    if not Path(ibs).is_file():
        raise AmiError(f"{ibs}: no IBIS file (make ibis)")
    err, d = parse_ibis_file(Path(ibs).read_text())
    if err != "Success!":
        raise AmiError(f"{ibs}: pyibis-ami does not read it: {err}")
    try:
        c = float(d["models"][IBIS_MODEL]._subDict["c_comp"][IBIS_COLUMN[column]])
    except (KeyError, IndexError, TypeError, ValueError) as e:
        raise AmiError(f"{ibs}: model {IBIS_MODEL} has no C_comp {column} ({e})") from e
    if not 10e-15 < c < 5e-12:
        raise AmiError(f"{ibs}: C_comp {column} = {c:g} F is not a pad's capacitance")
    return c


def pwl_corners(x: np.ndarray, tol: float = 1e-9) -> np.ndarray:
    """Indices of the samples where the piecewise-linear x changes slope (its first and last
    sample included): GetWave's output is levels joined by ramps (box-filtered edges), so these
    few points give it exactly as a PWL source."""
    x = np.asarray(x, dtype=float)
    if x.size < 3:
        return np.arange(x.size)
    bend = np.abs(np.diff(x, 2)) > tol * max(1.0, float(np.max(np.abs(x))))
    idx = np.concatenate([[0], np.flatnonzero(bend) + 1, [x.size - 1]])
    return np.unique(idx)


def far_end_spice(x: np.ndarray, swing_v: float, dt_s: float, run_dir: Path, *, c_tx_f: float,
                  channel_lines: list[str], options_line: str, max_step_s: float) -> np.ndarray:
    """The far-end differential voltage (V) on x's grid: GetWave's output x (pad volts over S_ref)
    as the IBIS buffer's emf, 2 S_ref x(t) (S_ref x a side, opposite signs), through 50 ohm and
    C_comp a side, into the transistor lane's own channel and receiver lines, simulated by
    ngspice with the lane's own solver settings (options_line, max_step_s), so that the AMI is
    compared with the transistors through the same numerics. x's slope corners are the PWL
    source's points (pwl_corners); x[0] is held before t = 0 (the operating point)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    x = np.asarray(x, dtype=float)
    idx = pwl_corners(x)
    t_stop = (x.size - 1) * dt_s

    def pwl(sign):
        pts = " ".join(f"{k * dt_s:.6e} {sign * swing_v * x[k]:.9g}" for k in idx)
        return f"pwl({pts})"

    lines = ["trimlevel AMI output through the lane's channel, receiver and solver",
             f"Ves_p es_p 0 {pwl(+1)}", f"Ves_n es_n 0 {pwl(-1)}",
             f"Rs_p es_p pad_p {R_SOURCE_OHM / 2:g}", f"Rs_n es_n pad_n {R_SOURCE_OHM / 2:g}",
             f"Cc_p pad_p 0 {c_tx_f:.6g} $ IBIS C_comp", f"Cc_n pad_n 0 {c_tx_f:.6g}"]
    lines += list(channel_lines) + [options_line, ".control",
              f"tran 0.5p {t_stop * 1e12:.1f}p 0 {max_step_s * 1e12:.6g}p",
              "set wr_singlescale", "set wr_vecnames", "wrdata ami_far.dat v(rx_p)-v(rx_n)",
              "quit", ".endc", ".end"]
    deck = run_dir / "ami_far.sp"
    deck.write_text("\n".join(lines) + "\n")
    dat = run_dir / "ami_far.dat"
    dat.unlink(missing_ok=True)
    with open(run_dir / "ami_far.log", "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    log = (run_dir / "ami_far.log").read_text(errors="replace").lower()
    if proc.returncode != 0 or not dat.is_file() or "timestep too small" in log or "aborted" in log:
        raise AmiError(f"ngspice did not run the AMI's far end (see {run_dir / 'ami_far.log'})")
    try:
        rec = np.loadtxt(dat, skiprows=1)
    except ValueError as e:
        raise AmiError(f"{dat}: unreadable ({e})") from e
    if rec.ndim != 2 or rec.shape[1] < 2 or rec[-1, 0] < 0.999 * t_stop:
        raise AmiError(f"{dat}: the record does not reach {t_stop:g} s")
    return np.interp(np.arange(x.size) * dt_s, rec[:, 0], rec[:, 1])


def chain_abcd(f_hz: np.ndarray, params, c_tx_f: float = C_PAD_F) -> np.ndarray:
    """One side: source resistance, pad capacitance (the IBIS buffer's C_comp, or the
    specification's 200 fF), channel, receiver capacitance."""
    w = 2 * np.pi * f_hz
    return channel.cascade(channel.series_abcd(np.full(f_hz.shape, R_SOURCE_OHM / 2, dtype=complex)),
                           channel.shunt_abcd(1j * w * c_tx_f),
                           channel.model_abcd(f_hz, params),
                           channel.shunt_abcd(1j * w * C_RX_F))


def side_transfer(f_hz: np.ndarray, params, c_tx_f: float = C_PAD_F) -> np.ndarray:
    """H(f) = v_out / emf of one side into R_L = 100 ohm / 2: 1 / (A + B / R_L)."""
    abcd = chain_abcd(f_hz, params, c_tx_f)
    return 1.0 / (abcd[..., 0, 0] + abcd[..., 0, 1] / (R_LOAD_OHM / 2))


def analog_impulse(swing_v: float, dt_s: float, n: int = IMPULSE_SAMPLES, params=None,
                   c_tx_f: float = C_PAD_F) -> np.ndarray:
    """h[k] = 2 S_ref IFFT[H](k dt) (V/s): the far-end differential response to a unit impulse of
    the AMI output (pad volts over S_ref). The FFT runs over 4 n samples, kept causal by the
    channel's delay and truncated to n."""
    if params is None:
        params = channel.load_params(ROOT / "channel/params.toml")
    n_fft = 4 * n
    f = np.fft.rfftfreq(n_fft, dt_s)
    f[0] = 1.0                                   # the ladder's DC: 1 Hz
    h = np.fft.irfft(side_transfer(f, params, c_tx_f), n_fft) / dt_s
    return 2 * swing_v * h[:n]


def far_end(x: np.ndarray, h: np.ndarray, dt_s: float) -> np.ndarray:
    """v[k] = x[0] sum h dt + sum_j (x[j] - x[0]) h[k - j] dt, on x's grid (V)."""
    from scipy.signal import fftconvolve
    x = np.asarray(x, dtype=float)
    return x[0] * float(np.sum(h)) * dt_s + fftconvolve(x - x[0], h)[:x.size] * dt_s


def stimulus(levels, points_per_ui: int = POINTS_PER_UI) -> np.ndarray:
    """The IBIS PAM4 stimulus: (2 L - 3) / 6 for level L, held for a UI."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or not np.all(np.isin(levels, (0, 1, 2, 3))):
        raise AmiError("levels must be level indices 0..3")
    return np.repeat((2.0 * levels - 3.0) / 6.0, points_per_ui)


# ---------------------------------------------------------------- the lane's comparison

@dataclass(frozen=True)
class AmiEye:
    subeyes_v: tuple                 # h_0, h_1, h_2 (V)
    result: object                   # tl.eye.EyeResult
    v: np.ndarray                    # far-end waveform on the grid (V)
    message: str                     # AMI_Init's message


def swing_from_message(msg: str) -> float:
    """The reference swing that AMI_Init reports ('reference swing 0.5000 V')."""
    import re
    m = re.search(r"reference swing ([-+0-9.eE]+) V", msg)
    if not m:
        raise AmiError(f"AMI_Init's message names no reference swing: {msg!r}")
    return float(m.group(1))


def lane_subeyes(lib: Path, levels, *, tap_code: int, msb_code: int, lsb_code: int, corner: str,
                 skip_symbols: int, symbols: int, max_latency_ui: int, wake_state: str = "awake",
                 points_per_ui: int = POINTS_PER_UI, params=None, tail_ui: int = 8,
                 analog=None, c_tx_f: float = C_PAD_F, far=None) -> AmiEye:
    """The AMI's far-end sub-eyes on the lane's symbols (level indices), with the lane's receiver.

    corner is the tables' column (typ, min, max); the reference swing comes from a first AMI_Init
    (an ideal channel), then the analog channel is built for it and the model initialised again.
    analog(swing_v, dt_s) -> h replaces the analog channel (tests: an ideal one); c_tx_f is the
    pad capacitance a side of the analog channel (the IBIS buffer's C_comp in the lane);
    far(x, swing_v, dt_s) -> v replaces the convolution of GetWave's output with h (the lane:
    far_end_spice, the lane's own channel deck and solver)."""
    dt = UI_S / points_per_ui
    kw = dict(tap_code=tap_code, msb_code=msb_code, lsb_code=lsb_code, wake_state=wake_state, corner=corner)
    probe = np.zeros(points_per_ui * 4)
    probe[0] = 1.0 / dt
    first = initialise(lib, probe, dt, **kw)
    swing = swing_from_message(first.message)
    del first
    h = analog(swing, dt) if analog is not None else analog_impulse(swing, dt, params=params, c_tx_f=c_tx_f)
    sess = initialise(lib, h, dt, **kw)
    levels = np.asarray(levels)
    sent = np.concatenate([levels, np.full(tail_ui, levels[-1])])
    x = get_wave(sess, stimulus(sent, points_per_ui))
    v = far(x, swing, dt) if far is not None else far_end(x, h, dt)
    res = eye.measure_eye(v, levels, points_per_ui, max_latency_ui, skip_symbols, symbols)
    return AmiEye(subeyes_v=tuple(res.subeye_heights_v), result=res, v=v, message=sess.message)


def error_pct(ami_heights_v, lane_heights_v) -> float:
    """Worst of the three sub-eyes' |AMI - lane| / lane (%), as tl.model.error_pct."""
    from tl import model
    a = [float(x) for x in ami_heights_v]
    if len(a) != 3:
        raise AmiError("three AMI sub-eyes needed")
    se = model.SubEyes(subeye0_v=a[0], subeye1_v=a[1], subeye2_v=a[2], latency_ui=0, phase=0, symbol_errors=0)
    return model.error_pct(se, lane_heights_v)
