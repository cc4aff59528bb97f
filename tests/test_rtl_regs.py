"""tl_regs in Icarus (tb/regs/tb_regs.sv) against the register map in its own header: reset
values, what each register keeps of a write of all ones and of all zeros, read-only fields,
sticky flags cleared by a 1 written, the one-cycle restart and chk_clr pulses, the SEED
register's refusal of a zero write (it keeps its value and sets FLAGS seed_zero), CTRL's action
writes that keep its fields, CHK_HI's snapshot at the CHK_LO read, and the waits' floors (a
write below a wait's reset value stores the reset value; wait_halve's reset value a ceiling)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tl_regs.sv", "tb/regs/tb_regs.sv"]

# values of the bench's fixed status inputs, as the read-only registers show them
READ_ONLY = {"STATUS": 0x0075, "Z": 0x0015, "MC": 0x002A, "LC": 0x0015,
             "CHK_LO": 0x5678, "CHK_HI": 0x1234}
TC_DRIVEN = 0x0900              # tc = 9 in bits 11:8 of TC
# bits kept of a write of all ones, from the map's bits column
WRITE_MASK = {"CTRL": 0x000F, "TC": 0x000F, "OVR": 0x0007, "OVR_Z": 0x001F,
              "OVR_MC": 0x003F, "OVR_LC": 0x003F, "SEED": 0x1FFF, "SWAP_TOL_LC": 0x00FF}
# registers whose write of all ones is an action that keeps the fields (CTRL: bits 4 and 5)
ACTION_ON_ONES = {"CTRL"}
# registers that refuse a write of zero: they keep what the write of all ones left
ZERO_REFUSED = {"SEED"}
SEED_ZERO_FLAG = 0x0100         # FLAGS bit 8
# the waits: (low field, high field) of each register; a write stores each field as
# max(written, reset), wait_halve (WAIT_LEVEL's high byte) as min(written, reset)
WAIT_FIELDS = {"WAIT_CODE": (("wait_code", max), ("wait_z", max)),
               "WAIT_SENSE": (("wait_sel", max), ("wait_swap", max)),
               "WAIT_LEVEL": (("wait_level", max), ("wait_halve", min))}
WAIT_WORDS = {"WAIT_BIAS", "WAIT_WAKE"}          # one 16-bit field, max(written, reset)


def register_map():
    """{address: (name, access, reset or None)} from the table in tl_regs.sv's header."""
    text = (REPO / "rtl" / "tl_regs.sv").read_text()
    rows = re.findall(r"^//\s+\| 0x([0-9A-F]{2}) \| (\w+)\s*\| (\w+)\s*\|.*\| ([0-9A-Fx-]+)\s*\|$",
                      text, re.M)
    table = {}
    for addr, name, access, reset in rows:
        table[int(addr, 16)] = (name, access, None if reset == "-" else int(reset, 16))
    return table


@pytest.fixture(scope="module")
def reads(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    out = tmp_path_factory.mktemp("regs") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out)] + SOURCES, cwd=REPO,
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(reset|ones|zeros|flags|seed|ctrl|chk) ([0-9a-f]{2}) ([0-9a-f]{4})",
                         line)
        if m:
            found.setdefault(m.group(1), []).append((int(m.group(2), 16), int(m.group(3), 16)))
        m = re.fullmatch(r"clamp ([0-9a-f]{2}) ([0-9a-f]{4}) ([0-9a-f]{4})", line)
        if m:
            found.setdefault("clamp", []).append(tuple(int(g, 16) for g in m.groups()))
        m = re.fullmatch(r"pulse (\w+) (\d+)", line)
        if m:
            found[m.group(1)] = int(m.group(2))
        m = re.fullmatch(r"seed_port ([0-9a-f]{4})", line)
        if m:
            found.setdefault("seed_port", []).append(int(m.group(1), 16))
    return found


def test_map_has_every_register():
    table = register_map()
    assert sorted(table) == list(range(0x1A))
    assert table[0x00] == ("CTRL", "rw", 0x000D)
    assert table[0x02] == ("FLAGS", "rw1c", 0x0000)
    assert table[0x17] == ("SEED", "rw", 0x1FFF)     # the generator's all-ones reset state


def expected_reset(name, access, reset):
    if access == "ro":
        return READ_ONLY[name]
    return reset | (TC_DRIVEN if name == "TC" else 0)


def test_reset_values_match_the_map(reads):
    table = register_map()
    got = dict(reads["reset"])
    assert len(got) == 32
    for addr in range(32):
        if addr in table:
            assert got[addr] == expected_reset(*table[addr]), table[addr][0]
        else:
            assert got[addr] == 0, f"unused address {addr:#x}"


def clamped(name, reset, written):
    """What a wait register stores of a write (None: not a wait register)."""
    if name in WAIT_WORDS:
        return max(written, reset)
    if name not in WAIT_FIELDS:
        return None
    (_, low), (_, high) = WAIT_FIELDS[name]
    return high(written >> 8, reset >> 8) << 8 | low(written & 0xFF, reset & 0xFF)


def test_clamp_rule_on_known_answers():
    # the rule itself, on the reset values of the map: 0x1D1C, 0x2E2E, 0x042E
    assert clamped("WAIT_CODE", 0x1D1C, 0x0101) == 0x1D1C
    assert clamped("WAIT_CODE", 0x1D1C, 0xFF01) == 0xFF1C
    assert clamped("WAIT_CODE", 0x1D1C, 0x01FF) == 0x1DFF
    assert clamped("WAIT_LEVEL", 0x042E, 0xFF01) == 0x042E
    assert clamped("WAIT_LEVEL", 0x042E, 0x01FF) == 0x01FF
    assert clamped("WAIT_BIAS", 0x0040, 0x0001) == 0x0040
    assert clamped("TO_ZCAL", 0x0800, 0x0001) is None


def test_writes_of_ones_and_zeros(reads):
    table = register_map()
    ones, zeros = dict(reads["ones"]), dict(reads["zeros"])
    for addr in range(32):
        if addr not in table:
            assert ones[addr] == zeros[addr] == 0
            continue
        name, access, _ = table[addr]
        if access == "ro":
            assert ones[addr] == zeros[addr] == READ_ONLY[name], name
        elif access == "rw1c":
            assert ones[addr] == zeros[addr] == 0, name
        else:
            driven = TC_DRIVEN if name == "TC" else 0
            if name in ACTION_ON_ONES:                  # kept its reset value
                assert ones[addr] == table[addr][2], name
                assert zeros[addr] == 0, name
                continue
            kept = clamped(name, table[addr][2], 0xFFFF)
            if kept is not None:                        # a wait: its floor, its ceiling
                assert ones[addr] == kept, name
                assert zeros[addr] == clamped(name, table[addr][2], 0x0000), name
                continue
            assert ones[addr] == WRITE_MASK.get(name, 0xFFFF) | driven, name
            if name in ZERO_REFUSED:
                assert zeros[addr] == ones[addr], name
            else:
                assert zeros[addr] == driven, name


def test_sticky_flags_and_pulses(reads):
    # set 0x1381 (bit 8 ignored: seed_zero is the block's own); clear bit 0; set and clear
    # bit 1 at once (set wins); a pulse read as it comes
    assert [v for _, v in reads["flags"]] == [0x1281, 0x1280, 0x1282, 0x1292]
    assert reads["restart"] == 1
    assert reads["chk_clr"] == 1


def test_logic_bench_knows_the_default_waits():
    from tb.logic import cases
    table = {name: reset for name, _, reset in register_map().values()}
    assert cases.DEFAULT_WAITS == {"wait_code": table["WAIT_CODE"] & 0xFF,
                                   "wait_z": table["WAIT_CODE"] >> 8,
                                   "wait_sel": table["WAIT_SENSE"] & 0xFF,
                                   "wait_swap": table["WAIT_SENSE"] >> 8,
                                   "wait_level": table["WAIT_LEVEL"] & 0xFF,
                                   "wait_halve": table["WAIT_LEVEL"] >> 8,
                                   "wait_bias": table["WAIT_BIAS"],
                                   "wait_wake": table["WAIT_WAKE"]}
    top = (REPO / "rtl" / "tl_top.sv").read_text()
    assert (f"tl_cmpctl #(.HIGH_CYCLES({cases.CMP_HIGH_CYCLES}), "
            f".LEVEL_LATENCY({cases.LEVEL_LATENCY_CYCLES}))") in top


def test_seed_refuses_zero_and_flags_it(reads):
    """Steps of tb_regs: the zeros pass's refused write left seed_zero set; cleared by a 1;
    0x0ABC taken; 0xE000 (bits 12:0 zero) refused, 0x0ABC kept and the flag set again;
    0x0001 taken, and the port drives it."""
    assert reads["seed"] == [(0x02, SEED_ZERO_FLAG), (0x02, 0x0000), (0x17, 0x0ABC),
                             (0x02, 0x0000), (0x17, 0x0ABC), (0x02, SEED_ZERO_FLAG),
                             (0x17, 0x0001)]
    assert reads["seed_port"] == [0x1FFF, 0x0001]


def test_map_says_why_zero_is_refused():
    text = (REPO / "rtl" / "tl_regs.sv").read_text()
    assert "8 seed_zero" in text
    assert "all-zero state" in text


def test_ctrl_action_writes_keep_the_fields(reads):
    # 0x000F written; restart alone (0x0010) and chk_clr with other bits (0x0023) keep it;
    # 0x0000 written clears it
    assert [v for _, v in reads["ctrl"]] == [0x000F, 0x000F, 0x000F, 0x0000]


def test_chk_hi_is_the_snapshot_of_the_chk_lo_read(reads):
    # CHK_LO at 0x12345678, the count changed to 0xABCD0001, CHK_HI still 0x1234; again
    assert reads["chk"] == [(0x13, 0x5678), (0x14, 0x1234), (0x13, 0x0001), (0x14, 0xABCD)]


def test_swap_tolerances_reset_values():
    table = {name: reset for name, _, reset in register_map().values()}
    # tol_z 18 (sel 1 unchanged); tol_mc and tol_lc 32 from the differential read's rule (the
    # header: 4 x 9.58 mV at the pads' differential over the smallest code steps, 2.448 and 2.444 mV)
    assert table["SWAP_TOL"] == 0x2012 and table["SWAP_TOL_LC"] == 0x0020
    regs = (REPO / "rtl" / "tl_regs.sv").read_text()
    assert "localparam [7:0] TOL_Z  = 8'd18;" in regs
    assert "localparam [7:0] TOL_MC = 8'd32;" in regs and "TOL_LC = 8'd32;" in regs


def test_waits_are_floors_and_wait_halve_a_ceiling(reads):
    """tb_regs's clamp steps: each wait written below its reset value reads the reset value,
    above it as written; wait_halve above its reset value reads the reset value, below it as
    written; both orders of the two fields of one word (0x0101, 0xFF01, 0x01FF)."""
    table = {addr: (name, reset) for addr, (name, _, reset) in register_map().items()}
    steps = reads["clamp"]
    assert len(steps) == 16
    assert {table[a][0] for a, _, _ in steps} == set(WAIT_FIELDS) | WAIT_WORDS
    for addr, written, got in steps:
        name, reset = table[addr]
        assert got == clamped(name, reset, written), (name, hex(written), hex(got))
    # the known answers of the list, as the header's reset values give them
    by_write = {(a, w): g for a, w, g in steps}
    assert by_write[(0x0B, 0x0101)] == 0x1D1C and by_write[(0x0B, 0xFF01)] == 0xFF1C
    assert by_write[(0x0B, 0x01FF)] == 0x1DFF and by_write[(0x0B, 0x1C1B)] == 0x1D1C
    assert by_write[(0x15, 0x0101)] == 0x2E2E and by_write[(0x15, 0x2D2F)] == 0x2E2F
    assert by_write[(0x16, 0x0001)] == 0x002E and by_write[(0x16, 0xFF01)] == 0x042E
    assert by_write[(0x16, 0x01FF)] == 0x01FF and by_write[(0x16, 0x052F)] == 0x042F
    assert by_write[(0x0C, 0x0001)] == 0x0040 and by_write[(0x0D, 0x001B)] == 0x001C


def test_header_says_the_waits_are_floors():
    text = (REPO / "rtl" / "tl_regs.sv").read_text()
    assert "floors" in text and "short_waits" in text
