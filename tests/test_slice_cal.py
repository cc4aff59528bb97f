"""The calibration blocks in tx_slice against the calibration benches' wiring, and the lane's
instance of tx_slice against its port list (blocks/tx_slice.spice, benches/ostage.py,
benches/lane.py).

The benches' wiring is lib.cal_devices (tx_zrep, tx_sense, tx_cmp, tx_ladder around tx_drv);
the slice must hold the same four instances with the same nets, each bench net renamed to the
slice's by SLICE_NET (the only nets whose names differ). A slice text with one net swapped, or
with an instance missing, must fail the comparison.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import lane, lib

SLICE = ROOT / "blocks" / "tx_slice.spice"
CAL_BLOCKS = ("tx_zrep", "tx_sense", "tx_cmp", "tx_ladder")
# bench net -> slice net, where the names differ: tx_sense reads tx_drv's pad nodes (drv_p, drv_n in
# the slice, ahead of the pads' coils; pad_p, pad_n in the benches); the comparator's nets; tx_zrep's ib;
# the precision resistor's pin ext, which in the slice reaches tx_zrep and tx_sense through the
# pin's tx_esd (its core side ext_i; the benches hold no ESD on it)
SLICE_NET = {"pad_p": "drv_p", "pad_n": "drv_n", "cclk": "cmp_clk", "cout_p": "cmp_out", "cout_n": "cmp_out_n",
             "cout_dec": "cmp_dec", "swap0": "swap", "ibz": "ib_zr", "ext": "ext_i"}


class WiringError(Exception):
    pass


def instances(text: str, blocks=CAL_BLOCKS) -> dict:
    """block -> list of its nets, for each X line of ``text`` whose last word is one of ``blocks``
    (one instance a block; two, or none, is an error)."""
    found = {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower().startswith("x") and w[-1] in blocks:
            if w[-1] in found:
                raise WiringError(f"two instances of {w[-1]}")
            found[w[-1]] = w[1:-1]
    missing = [b for b in blocks if b not in found]
    if missing:
        raise WiringError(f"no instance of {missing}")
    return found


def compare_wiring(slice_text: str) -> None:
    """Raises WiringError unless the slice's calibration instances are the benches', net by net."""
    bench = instances("\n".join(lib.cal_devices(with_sense=True)))
    held = instances(slice_text)
    for block in CAL_BLOCKS:
        want = [SLICE_NET.get(n, n) for n in bench[block]]
        if held[block] != want:
            raise WiringError(f"{block}: slice {held[block]}, benches {want}")


def subckt_ports(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                nw = nxt.split()
                if not nw or nw[0] != "+":
                    break
                ports += nw[1:]
            return ports
    raise WiringError(f"no .subckt {name}")


def test_slice_holds_the_benches_wiring():
    compare_wiring(SLICE.read_text())


def test_a_swapped_net_or_a_missing_block_fails():
    text = SLICE.read_text()
    # tx_sense's in_p and in_n swapped
    bad = text.replace("swap cin_p cin_n vcc vdd vss tx_sense", "swap cin_n cin_p vcc vdd vss tx_sense")
    assert bad != text
    with pytest.raises(WiringError, match="tx_sense"):
        compare_wiring(bad)
    # tx_sense's pads exchanged (the differential read's sign), or pad_n left on pad_p's node
    for wrong in ("xsense drv_n drv_p ", "xsense drv_p drv_p "):
        bad = text.replace("xsense drv_p drv_n ", wrong)
        assert bad != text
        with pytest.raises(WiringError, match="tx_sense"):
            compare_wiring(bad)
    # tx_zrep's ib from another net (the bench's name of it)
    bad = text.replace("z4 ib_zr vcc vdd vss tx_zrep", "z4 ibz vcc vdd vss tx_zrep")
    assert bad != text
    with pytest.raises(WiringError, match="tx_zrep"):
        compare_wiring(bad)
    # tx_cmp taken out
    bad = "\n".join(ln for ln in text.splitlines() if not ln.rstrip().endswith(" tx_cmp"))
    with pytest.raises(WiringError, match="no instance"):
        compare_wiring(bad)


def test_slice_ports_and_bias_instance():
    text = SLICE.read_text()
    ports = subckt_ports(text, "tx_slice")
    for p in ("sel0", "sel1", "sel2", "swap", "cmp_clk", "cmp_out", "cmp_dec", "ext"):
        assert ports.count(p) == 1
    # tx_bias's instance names every port of tx_bias, ib_zr into tx_zrep's ib
    bias_ports = lib.subckt_ports("tx_bias")
    assert "ib_zr" in bias_ports
    xbias = instances(text, ("tx_bias",))["tx_bias"]
    assert len(xbias) == len(bias_ports)
    assert xbias[bias_ports.index("ib_zr")] == "ib_zr"
    assert instances(text)["tx_zrep"][lib.subckt_ports("tx_zrep").index("ib")] == "ib_zr"


def test_lane_instance_matches_the_slice_ports():
    """The lane's X line maps every port of tx_slice in order (its supplies renamed)."""
    ports = subckt_ports(SLICE.read_text(), "tx_slice")
    words = lib.slice_instance().replace("\n+", " ").split()
    assert words[0] == "xtx" and words[-1] == "tx_slice"
    top = {"vcc_ip": "vcc", "vdd_ip": "vdd", "0": "vss"}
    assert [top.get(n, n) for n in words[1:-1]] == ports


@pytest.mark.parametrize("stage", ["drv", "mux"])
def test_stages_without_the_calibration_blocks(tmp_path, stage):
    """The stages that leave the calibration blocks out keep the port order of the lane's
    instance, and cut ib_zr with a stand-in load."""
    part = lib.partial_slice(stage, tmp_path).read_text()
    live = [ln for ln in part.splitlines() if ln.split()[:1] and ln.split()[0].lower().startswith("x")]
    assert not any(ln.split()[-1] in CAL_BLOCKS for ln in live)
    assert "ib_zr" in lib.STAGE_CUT_NETS[stage] and "ib_zr" in lib.BIAS_STAND_IN_OHM
    ports = subckt_ports(part, "tx_slice_part")
    words = lib.slice_instance(lib.STAGE_CUT_NETS[stage], "tx_slice_part").replace("\n+", " ").split()
    top = {"vcc_ip": "vcc", "vdd_ip": "vdd", "0": "vss"}
    assert [top.get(n, n) for n in words[1:-1]] == ports


def test_stage_full_keeps_them(tmp_path):
    part = lib.partial_slice("full", tmp_path).read_text()
    live = [ln.split()[-1] for ln in part.splitlines()
            if ln.split()[:1] and ln.split()[0].lower().startswith("x")]
    assert all(b in live for b in CAL_BLOCKS)


def test_lane_bench_holds_the_calibration_pins_static():
    planes = [(0, 0)] * 4
    c = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
    src, _ = lane.bench_sources(planes, c, 2e-10)
    for name in ("sel0", "sel1", "sel2", "swap", "cmp_clk"):
        assert f"R{name} {name} 0 1k" in src          # low through 1 kohm, as in data
    ext = [ln for ln in src if ln.startswith("Rext ")]
    assert len(ext) == 1 and ext[0].split()[1:4] == ["vcc_ip", "ext", "2000"]


def test_ib_zr_from_tx_bias_only_in_a_deck_with_it():
    with_bench = lib.cal_sources()
    assert any(ln.startswith("Iibz ") for ln in with_bench)
    from_bias = lib.cal_sources(ib_from_bench=False)
    assert not any(ln.startswith("Iibz ") for ln in from_bias)
    assert lib.BIAS_NETS["ib_zr"] == "ibz"
    line = lib.instance("xbias", "tx_bias", lib.BIAS_NETS)
    assert line.split()[1:-1][lib.subckt_ports("tx_bias").index("ib_zr")] == "ibz"
