"""tx_coil's place in tx_slice and in the benches' output side (blocks/tx_slice.spice,
benches/lib.py): between the stage's pads and each pad's tx_esd; the pins' ESD (iref, ext) kept
or taken out with the block behind the pin, not with the output pads' ESD."""
from pathlib import Path

from benches import lib

ROOT = Path(__file__).resolve().parents[1]


def x_lines(text):
    return {w[0]: w[1:] for w in (ln.split() for ln in text.splitlines())
            if w and w[0].lower().startswith("x")}


def test_slice_puts_the_coil_between_the_stage_and_the_esd():
    x = x_lines((ROOT / "blocks" / "tx_slice.spice").read_text())
    assert x["xcoil"] == ["drv_p", "cpad_p", "drv_n", "cpad_n", "vss", "tx_coil"]
    assert x["xesdp"] == ["pad_p", "cpad_p", "vcc", "vss", "tx_esd"]
    assert x["xesdn"] == ["pad_n", "cpad_n", "vcc", "vss", "tx_esd"]
    assert x["xdrv"][:2] == ["drv_p", "drv_n"]
    # the pins' ESD: the blocks behind them take the core sides
    # iref is a vdd-domain pin on thin-oxide gates: its up diode goes to vdd (tx_slice)
    assert x["xesdr"] == ["iref", "iref_i", "vdd", "vss", "tx_esd"]
    assert x["xesdx"] == ["ext", "ext_i", "vcc", "vss", "tx_esd"]
    assert x["xbias"][0] == "iref_i"
    assert x["xzrep"][1] == "ext_i" and x["xsense"][3] == "ext_i"
    # tx_sense reads both stage-side pads (ahead of the coils): pad_p = drv_p, pad_n = drv_n
    assert x["xsense"][:2] == ["drv_p", "drv_n"]


def test_stages_take_the_pins_esd_with_their_blocks(tmp_path):
    mux = x_lines(lib.partial_slice("mux", tmp_path).read_text())
    assert "xesdr" in mux and "xbias" in mux            # tx_bias stays: so does iref's ESD
    assert "xesdx" not in mux and "xzrep" not in mux    # tx_zrep out: ext's ESD with it
    assert "xcoil" in mux and "xesdp" in mux            # the output side stays
    drv = x_lines(lib.partial_slice("drv", tmp_path).read_text())
    assert "xcoil" in drv and "xesdp" in drv and "xesdr" in drv and "xesdx" not in drv
    full = x_lines(lib.partial_slice("full", tmp_path).read_text())
    assert {"xcoil", "xesdp", "xesdn", "xesdr", "xesdx"} <= set(full)


def test_output_side_devices_hold_the_coil_between_stage_and_esd():
    dev = [ln.split() for ln in lib.devices(lib.Holds()) if ln.startswith("x")]
    names = [w[0] for w in dev]
    assert names.index("xdrv") < names.index("xcoil") < names.index("xesdp") < names.index("xesdn")
    x = {w[0]: w[1:] for w in dev}
    assert x["xcoil"] == ["pad_p", "padc_p", "pad_n", "padc_n", "vss", "tx_coil"]
    assert x["xesdp"][:2] == ["padb_p", "padc_p"] and x["xesdn"][:2] == ["padb_n", "padc_n"]
