"""Known-answer tests of the stress bench's own steps (benches/stress.py): the static sources, the
latches' wanted states, the channel's DC path, the asleep edits, the settle's record and drift,
the temperature sweep and the op check's log. Each answer is worked out by hand from the lane's
timing (benches/lane.py, benches/lib.py) or from the hand-made inputs here."""
from pathlib import Path

import pytest

from benches import lane, lib, startup
from benches import stress as bench
from tl import stress

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/stress"
TT = lib.Corner(name="tt", vdd=1.2, vcc=2.5, temp=27.0)
SS = lib.Corner(name="ss", vdd=1.14, vcc=2.375, temp=100.0)
COLD = lib.Corner(name="ss_cold", vdd=1.14, vcc=2.375, temp=-20.0)
UI = lib.UI_S


# ---------------------------------------------------------------- the clocks

def test_clock_runs_its_periods_then_stays_at_its_t0_value():
    # first rise at 1000 ps, 2 periods of 4 UI (390.625 ps), high for 2 UI (195.3125 ps), 25 ps edges
    pts = bench.clock_points(1000e-12, 2, -0.15, 0.15)
    t = [round(p[0] * 1e12, 4) for p in pts]
    v = [p[1] for p in pts]
    assert t == [0.0, 987.5, 1012.5, 1182.8125, 1207.8125,
                 1378.125, 1403.125, 1573.4375, 1598.4375]
    assert v == [-0.15, -0.15, 0.15, 0.15, -0.15, -0.15, 0.15, 0.15, -0.15]


@pytest.mark.parametrize("t_first,periods", [(10e-12, 1), (1e-9, 0)])
def test_clock_without_room_or_periods_fails(t_first, periods):
    with pytest.raises(SystemExit):
        bench.clock_points(t_first, periods, -0.15, 0.15)


def test_first_clock_edge_is_the_lanes_first_after_the_ramp():
    # the lane's ci edge at 288.2421875 ps (t_phase0 3.25 UI, the streams 230 ps after it, ci 2.5 UI
    # and tx_ckbuf's 15 ps before them): the first of its grid whose edge
    # starts after the 2.5 ns ramp is 6 periods on, 2631.9921875 ps (5 periods, 2241.4 ps, is before)
    t_ci = lane.first_ci_edge_s(2 * UI + lane.STREAM_LEAD_UI * UI)
    assert t_ci == pytest.approx(288.2421875e-12)
    assert bench.first_clock_edge_s(t_ci) == pytest.approx(2631.9921875e-12)
    assert bench.first_clock_edge_s(t_ci, after_s=0.0) == pytest.approx(t_ci)


def test_static_clocks_cq_a_ui_after_ci_and_the_n_sides_inverted():
    t_ci = lane.first_ci_edge_s(2 * UI + lane.STREAM_LEAD_UI * UI)
    lines = {ln.split()[0]: ln for ln in bench.static_clock_lines(t_ci)}
    assert sorted(lines) == ["Vcki_n", "Vcki_p", "Vckq_n", "Vckq_p"]

    def corners(name):
        w = lines[name].split("PWL(")[1].split(")")[0].split()
        return [(float(a[:-1]) * 1e-12, float(b)) for a, b in zip(w[::2], w[1::2])]
    ci, cq, cin = corners("Vcki_p"), corners("Vckq_p"), corners("Vcki_n")
    assert len(ci) == 1 + 4 * bench.CLOCK_PERIODS
    assert ci[0] == (0.0, -0.15) and ci[-1][1] == -0.15          # ci_p low at t = 0 and after
    assert cq[1][0] - ci[1][0] == pytest.approx(UI)              # cq one UI later
    assert [v for _, v in cin] == [-v for _, v in ci]            # the n side inverted
    assert all(ln.split()[2] == startup.CLOCK_CM_NET for ln in lines.values())


def test_static_sources_replace_the_lanes_clocks_and_phases():
    planes = [(0, (1 << 32) - 1)] * 2
    src, t_ci = lane.bench_sources(planes, TT, 2 * UI + lane.STREAM_LEAD_UI * UI, ramp=True)
    text = bench.static_sources("\n".join(src) + "\n", TT, t_ci)
    by = {ln.split()[0]: ln for ln in text.splitlines() if ln.split()}
    for k in range(7):
        assert by[f"Vs{k}"].split()[3] == "0"                    # phases 0 .. 6 at 0 V
    assert by["Vs7"].split()[3] == startup.ramp_pwl(TT.vdd).split()[0]   # s7 at vdd, ramped
    assert "PULSE" not in text
    # the streams keep their lines: every LSB stream ramps to vdd, every MSB one stays 0
    assert by["Vl5"].split("PWL(")[1].split()[-1] == "1.2)"
    assert by["Vm5"].split("PWL(")[1].split()[-1] == "0)"


def test_a_source_missing_or_twice_fails():
    with pytest.raises(SystemExit, match="0 lines of source Vs3"):
        bench.replace_sources("Vs2 s2_s 0 0\n", {"Vs3": "Vs3 s3_s 0 0"})
    with pytest.raises(SystemExit, match="2 lines of source Vs3"):
        bench.replace_sources("Vs3 a 0 0\nVs3 b 0 0\n", {"Vs3": "Vs3 s3_s 0 0"})


# ---------------------------------------------------------------- the latches

def _latches_at(st, **moves):
    rec = {}
    for name, bit in bench.wanted_latches(st).items():
        rec[f"{name}_p"], rec[f"{name}_n"] = (2.5, 2.2) if bit else (2.2, 2.5)
    rec.update({k.replace("__", "."): v for k, v in moves.items()})
    return rec


def test_every_latch_wants_its_planes_bit():
    st = bench.awake(1, 0)
    want = bench.wanted_latches(st)
    assert len(want) == 32
    assert {want[f"xtx.{m}.{l}"] for m in ("xmuxm", "xmuxtm") for l in startup.LATCH_HOLD} == {1}
    assert {want[f"xtx.{m}.{l}"] for m in ("xmuxl", "xmuxtl") for l in startup.LATCH_HOLD} == {0}
    bench.check_latch_states(_latches_at(st), st, "a record")


@pytest.mark.parametrize("node,value,why", [
    ("xtx__xmuxm__r2_p", 1.9, "xtx.xmuxm.r2 -300.0 mV \\(stream 1\\)"),  # the other state
    ("xtx__xmuxm__r2_n", 2.5, "xtx.xmuxm.r2 \\+0.0 mV \\(stream 1\\)"),   # its balance
    ("xtx__xmuxtl__r3a_n", 2.205, "xtx.xmuxtl.r3a -5.0 mV \\(stream 0\\)"),  # under 0.1 V: no state
])
def test_a_latch_off_its_state_fails(node, value, why):
    st = bench.awake(1, 0)
    with pytest.raises(SystemExit, match=why):
        bench.check_latch_states(_latches_at(st, **{node: value}), st, "a record")


def test_a_latch_missing_from_the_record_fails():
    st = bench.awake(0, 0)
    rec = _latches_at(st)
    del rec["xtx.xmuxl.p3_n"]
    with pytest.raises(SystemExit, match="xtx.xmuxl.p3"):
        bench.check_latch_states(rec, st, "a record")


# ---------------------------------------------------------------- asleep

def test_asleep_edits_sleep_and_iref():
    text = "Iref bvdd iref 100u\nRsleep sleep 0 1k\nRz0 z0 chi 1k\n"
    out = bench.asleep_text(text).splitlines()
    assert out[0].split()[:4] == ["Iref", "bvdd", "iref", "0"]
    assert out[1].split()[:4] == ["Rsleep", "sleep", "chi", "1k"]
    assert out[2] == "Rz0 z0 chi 1k"
    bias = bench.asleep_bias_text("Rsleep sleep 0 1000\nIref bvdd iref 100u\n").splitlines()
    assert bias[0].split()[:4] == ["Rsleep", "sleep", "chi", "1000"]
    assert bias[1].split()[:4] == ["Iref", "bvdd", "iref", "0"]


@pytest.mark.parametrize("text", ["Iref bvdd iref 100u\n",                     # no sleep line
                                  "Iref bvdd iref 100u\nRsleep sleep 0 1k\nRsleep sleep 0 1k\n"])
def test_asleep_edit_of_a_deck_without_its_lines_fails(text):
    with pytest.raises(SystemExit):
        bench.asleep_text(text)


# ---------------------------------------------------------------- the channel's DC path

def _deck_with_channel(extra_ic: str = "") -> str:
    rx = lib.channel_receiver_lines()
    return "\n".join(["title", "Rx a 0 1"] + rx
                     + [".ic v(rx_n)=2.2 v(rx_p)=1.8 v(xch.n1)=2.2 v(xch.p1)=1.8" + extra_ic,
                        ".control", "quit", ".endc", ".end"]) + "\n"


def test_channel_replaced_by_its_dc_path_and_its_ic_gone():
    out = bench.channel_dc_text(_deck_with_channel(), (1.4, 1.5)).splitlines()
    assert "Rchdc_p pad_p rx_p 1.4" in out and "Rchdc_n pad_n rx_n 1.5" in out
    assert not any(ln.startswith((".ic", "xch ")) or "channel.spice" in ln for ln in out)
    assert "Rrx rx_p rx_n 100 $ receiver termination, 100 ohm differential" in out   # the receiver kept
    assert "Rx a 0 1" in out


def test_an_ic_off_the_channel_or_no_channel_fails():
    with pytest.raises(SystemExit, match="xtx.ib_ck"):
        bench.channel_dc_text(_deck_with_channel(" v(xtx.ib_ck)=1.0"), (1.4, 1.4))
    with pytest.raises(SystemExit, match="other than once"):
        bench.channel_dc_text("title\nRx a 0 1\n.control\n.endc\n", (1.4, 1.4))


# ---------------------------------------------------------------- the settle's record

def test_settle_record_first_and_last_points():
    t0, first, t1, last = bench.read_settle(CASES / "settle_small.raw")
    assert (t0, t1) == (pytest.approx(0.05), pytest.approx(0.1))
    assert first["pad_p"] == pytest.approx(1.8) and last["pad_p"] == pytest.approx(1.8015)
    assert "xtx.xmuxm.xp0.xqd1#dbg" not in last and "i(vvcc)" not in last   # not nets


def test_settle_record_missing_or_of_one_point_fails(tmp_path):
    with pytest.raises(SystemExit, match="no record"):
        bench.read_settle(tmp_path / "absent.raw")
    one = (CASES / "settle_small.raw").read_text().replace("No. Points: 3", "No. Points: 1")
    one = one.split(" 1\t7.5")[0]
    (tmp_path / "one.raw").write_text(one)
    with pytest.raises(SystemExit, match="two points"):
        bench.read_settle(tmp_path / "one.raw")


def _devices():
    return stress.flatten(stress.parse_netlist([(CASES / "cell.spice").read_text()]))


def _op():
    """op_base.txt with the four HBTs' thermal nodes at 5 K (op_base holds none)."""
    op = stress.read_op_file(CASES / "op_base.txt")
    op.update({f"xtop.{x}.{q}.t": 5.0 for x in ("xa", "xb") for q in ("xq1", "xq2")})
    return op


def test_nearness_of_the_settle_to_the_operating_point():
    devs = _devices()
    op = _op()
    settle = dict(op)
    settle["xtop.xb.tail"] += 0.004              # a tail 4 mV off: the most moved terminal net
    settle["out_p"] -= 0.001
    settle["xtop.xb.xq2.t"] = 4.7                # 0.3 K cooler
    settle["xtop.xa.xq1.t"] = 5.1
    worst = stress.worst_lv(devs, op)            # xtop.xa.xmt d-b, 1.1 V: its nets did not move
    n = bench.nearness(devs, settle, op, worst)
    assert (n.net, n.net_v) == ("xtop.xb.tail", pytest.approx(0.004))
    assert n.worst_pair_v == pytest.approx(0.0)
    assert (n.thermal, n.thermal_k) == ("xtop.xb.xq2", pytest.approx(-0.3))
    settle["xtop.xa.e"] -= 0.002                 # the worst pair's drain 2 mV low in the settle
    assert bench.nearness(devs, settle, op, worst).worst_pair_v == pytest.approx(-0.002)


def test_nearness_without_a_thermal_node_or_a_net_fails():
    devs = _devices()
    op = _op()
    no_t = {k: v for k, v in op.items() if not k.endswith(".t")}
    with pytest.raises(stress.StressError, match="thermal"):
        bench.nearness(devs, no_t, no_t, stress.worst_lv(devs, op))
    short = dict(op)
    del short["out_n"]
    with pytest.raises(stress.StressError, match="out_n"):
        bench.nearness(devs, short, op, stress.worst_lv(devs, op))


# ---------------------------------------------------------------- the op check

FF = lib.Corner(name="ff", vdd=1.26, vcc=2.625, temp=-20.0)


def test_temperature_sweep_above_tnom_only():
    assert bench.temp_sweep(TT) is None
    assert bench.temp_sweep(FF) is None
    start, step, n = bench.temp_sweep(SS)       # 27 to 100 C: 73 C in 8 steps of 9.125 C
    assert (start, n) == (27.0, 9) and step == pytest.approx(9.125)
    assert bench.op_commands(SS, "x")[1].startswith("dc temp 27 104.5625 9.125 ")   # stop half a step past 100 C
    assert bench.op_commands(TT, "x")[2:5] == ["op", "rusage totiter", "print all > x.txt"]
    for name in ("vdd0", "reset_00", "awake_01", "asleep_11"):   # every other state as the corner
        for c in (TT, SS, FF, COLD):
            assert bench.temp_sweep(c, STATE[name]) == bench.temp_sweep(c)


def test_nobias_sweeps_from_tnom_and_vcc0_from_the_cold_corner():
    """nobias_00 starts at 27 C at every corner (down to -20 C below it), vcc0_11 at -20 C (up to
    the corner above it); where the start is the corner's own temperature, one op."""
    nob, vcc0 = STATE["nobias_00"], STATE["vcc0_11"]
    for c in (FF, COLD):                        # 27 down to -20 C: 47 C in 10 steps of -4.7 C
        start, step, n = bench.temp_sweep(c, nob)   # (NOBIAS_STEP_MAX_C, 5 C at most)
        assert (start, n) == (27.0, 11) and step == pytest.approx(-4.7)
        assert bench.op_commands(c, "x", st=nob)[1].startswith("dc temp 27 -22.35 -4.7 ")  # stop half a step past
        assert bench.temp_sweep(c, vcc0) is None
        assert bench.op_commands(c, "x", st=vcc0)[2] == "op"
    assert bench.temp_sweep(TT, nob) is None
    start, step, n = bench.temp_sweep(SS, nob)      # 27 up to 100 C: 73 C in 15 steps of 4.867 C
    assert (start, n) == (27.0, 16) and step == pytest.approx(73 / 15)
    start, step, n = bench.temp_sweep(TT, vcc0)     # -20 up to 27 C: 5 steps of 9.4 C
    assert (start, n) == (-20.0, 6) and step == pytest.approx(9.4)
    start, step, n = bench.temp_sweep(SS, vcc0)     # -20 up to 100 C: 12 steps of 10 C
    assert (start, n) == (-20.0, 13) and step == pytest.approx(10.0)
    assert bench.op_commands(SS, "x", st=vcc0)[1].startswith("dc temp -20 105 10 ")
    assert bench.describe_op(TT, vcc0) == "temperature sweep from -20 C to 27 C in 6 points"
    assert bench.describe_op(COLD, vcc0) == "op at -20 C"


def test_a_sweep_record_is_read_for_the_states_own_sweep(tmp_path):
    """The record of vcc0_11 at tt is its sweep from -20 C (6 points to 27 C): a record of the
    corner's one op, or a sweep of another length, fails."""
    pts = [-20.0 + 9.4 * k for k in range(6)]
    head = ("Title: x\nDate: x\nPlotname: DC transfer characteristic\nFlags: real\n"
            "No. Variables: 2\nNo. Points: {n}\nVariables:\n\t0\ttemp-sweep\ttemp-sweep\n"
            "\t1\tv(a)\tvoltage\nValues:\n")
    body = "".join(f" {k}\t{t!r}\n\t{0.5 + k * 0.01!r}\n" for k, t in enumerate(pts))
    (tmp_path / "s.raw").write_text(head.format(n=6) + body)
    volts = bench.read_op_record(tmp_path / "s.raw", TT, STATE["vcc0_11"])
    assert volts["a"] == pytest.approx(0.55)
    with pytest.raises(SystemExit):                  # read as the corner's op: no print file
        bench.read_op_record(tmp_path / "s.raw", TT)
    with pytest.raises(SystemExit, match="not the sweep"):   # ss: 13 points from -20 C
        bench.read_op_record(tmp_path / "s.raw", SS, STATE["vcc0_11"])


def test_sweep_record_must_end_at_the_corner(tmp_path):
    text = (CASES / "settle_small.raw").read_text().replace("\ttime\ttime", "\ttemp-sweep\ttemp-sweep")
    (tmp_path / "s.raw").write_text(text)
    # three points from 0.05 to 0.1: not the sweep from 27 to 100 C in 9 points
    with pytest.raises(SystemExit, match="not the sweep"):
        bench.read_op_record(tmp_path / "s.raw", SS)


def test_op_log_iterations_and_stepping():
    log = "Doing analysis at TEMP = 27\nTotal iterations = 27\n"
    assert bench.op_iterations(log) == 27 and bench.stepping_lines(log) == []
    with pytest.raises(SystemExit):
        bench.op_iterations("no count here\n")
    stepped = log + "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
    assert bench.stepping_lines(stepped) == ["Note: Starting dynamic gmin stepping",
                                             "Note: Transient op started"]


def test_op_seed_keeps_the_kit_devices_own_nodes_and_leaves_out_the_start_nets():
    seed = bench.op_seed({"xtx.xdrv.x122.t": 9.7, "xtx.xlad.xr1.dt": 0.1, "xtx.ib_ck": 1.08,
                          "su_hold": 0.0, "su_ramp": 1.0, "pad_p": 1.8})
    assert seed == {"xtx.xdrv.x122.t": 9.7, "xtx.xlad.xr1.dt": 0.1, "xtx.ib_ck": 1.08, "pad_p": 1.8}


# ---------------------------------------------------------------- the start's step grid

def test_step_grid_puts_a_corner_every_grid_step_on_a_node_of_its_own():
    lines = bench.step_grid_lines(((1e-9, 2e-9), (0.5e-9, 3e-9)))
    src = [ln for ln in lines if not ln.startswith("*")]
    assert src[0] == "Vsu_steps su_steps 0 PWL(0.000p 0 1000.000p 1 2000.000p 0 2500.000p 1 3000.000p 0)"
    assert src[1] == "Rsu_steps su_steps 0 1k"
    # the settle's own grid: 10 ps to 4 ns (400 steps), then 50 ps to 8 ns (80), on continuation lines
    words = " ".join(ln.lstrip("+") for ln in bench.step_grid_lines()[1:-1]).split("PWL(")[1]
    corners = words.rstrip(")").split()[::2]
    assert len(corners) == 1 + 400 + 80
    assert corners[1] == "10.000p" and corners[400] == "4000.000p" and corners[401] == "4050.000p"
    assert corners[-1] == "8000.000p"


@pytest.mark.parametrize("grid", [((0.0, 8e-9),), ((1e-9, 0.0),), ((-5e-11, 8e-9),),
                                  ((3e-11, 1e-10),)])                       # 100 ps is no whole number of 30 ps
def test_a_step_grid_of_no_whole_steps_fails(grid):
    with pytest.raises(SystemExit):
        bench.step_grid_lines(grid)


def test_op_deck_options_raise_newtons_limit_and_turn_the_fallbacks_off():
    assert bench.OP_OPTIONS.split("$")[0].split() == [".options", "itl1=300", "itl2=300", "gminsteps=0",
                                                      "srcsteps=0"]
    # optran's first word is ngspice's inverted noopiter (1: Newton's iteration on), its fourth
    # the transient op's step (0: the transient op deselected)
    assert bench.OP_OPTRAN.split("$")[0].split() == ["optran", "1", "0", "0", "0", "1e-6", "0"]
    for c in (TT, SS, COLD):
        for st in bench.STATES:
            cmds = bench.op_commands(c, "x", ["save all"], st)
            analysis = [i for i, s in enumerate(cmds) if s == "op" or s.startswith("dc temp ")]
            assert cmds[1] == bench.OP_OPTRAN and len(analysis) == 1 and analysis[0] > 1


# ---------------------------------------------------------------- the working options

def test_working_options_are_refused_under_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="never under signoff"):
        bench.main(["--states", "awake_00"])
    with pytest.raises(SystemExit, match="never under signoff"):
        bench.main(["--given-codes", "15,37,37,10"])


def test_a_state_that_is_not_one_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="not names of"):
        bench.main(["--out", str(tmp_path), "--states", "awake_00,awake_22"])


# ---------------------------------------------------------------- the supply states' edits

def _src(ramp: bool):
    """The lane's bench sources at tt (streams at 11: every stream ramps to vdd), with the IP's
    supply lines as lane.write_deck writes them: the settle's (ramped, the clocks and phases held
    by static_sources) or the op's."""
    planes = [((1 << 32) - 1, (1 << 32) - 1)] * 2
    src, t_ci = lane.bench_sources(planes, TT, 2 * UI + lane.STREAM_LEAD_UI * UI, ramp=ramp)
    sup = ([f"Vvcc vcc_ip 0 {startup.ramp_pwl(TT.vcc)}", f"Vvdd vdd_ip 0 {startup.ramp_pwl(TT.vdd)}"]
           if ramp else ["Vvcc vcc_ip 0 {vcc}", "Vvdd vdd_ip 0 {vdd}"])
    text = "\n".join(sup + src) + "\n"
    return bench.static_sources(text, TT, t_ci) if ramp else text


def _by_name(text):
    return {ln.split()[0]: ln for ln in text.splitlines() if ln.split()}


STATE = {st.name: st for st in bench.STATES}


def test_every_state_is_there_once_and_the_awake_checks_go_where_the_slice_is_driven():
    assert [st.name for st in bench.SUPPLY_STATES] == ["vdd0", "vdd0_iref", "vcc0_11", "nobias_00", "reset_00"]
    assert len(STATE) == len(bench.STATES) == 11
    assert {n for n, st in STATE.items() if st.driven} == {"awake_00", "awake_01", "awake_10",
                                                            "awake_11", "reset_00"}
    assert {n for n, st in STATE.items() if st.holds == "none"} == {"vdd0", "vdd0_iref", "vcc0_11", "nobias_00"}
    assert STATE["reset_00"].codes == "reset" and STATE["reset_00"].holds == "awake"


@pytest.mark.parametrize("deck", ["settle", "op"])
def test_vdd_at_0_takes_every_vdd_domain_source_to_0(deck):
    planes = [(0, 0)] * 2
    src, t_ci = lane.bench_sources(planes, TT, 2 * UI + lane.STREAM_LEAD_UI * UI, ramp=deck == "settle")
    text = "\n".join(["Vvcc vcc_ip 0 {vcc}", "Vvdd vdd_ip 0 {vdd}"] + src) + "\n"
    if deck == "settle":
        text = bench.static_sources(text, TT, t_ci)
    for name in ("vdd0", "vdd0_iref"):
        by = _by_name(bench.state_text(text, STATE[name], deck))
        for src_name, node in (("Vvdd", "vdd_ip"), ("Vbvdd", "bvdd"), ("Vchi", "chi")):
            assert by[src_name].split()[:4] == [src_name, node, "0", "0"]
        for k in range(8):
            assert by[f"Vs{k}"].split()[:4] == [f"Vs{k}", f"s{k}_s", "0", "0"]
        assert by["Vvcc"] == "Vvcc vcc_ip 0 {vcc}"                 # vcc up
        assert by["Vm3"].split("PWL(")[1].rstrip(")").split()[1::2] == ["0"] * len(
            by["Vm3"].split("PWL(")[1].rstrip(")").split()[1::2])    # the streams 0 throughout
        assert by["Rsleep"] == "Rsleep sleep 0 1k"                  # sleep at 0
    assert _by_name(bench.state_text(text, STATE["vdd0"], deck))["Iref"].split()[:4] == ["Iref", "bvdd", "iref", "0"]
    assert _by_name(bench.state_text(text, STATE["vdd0_iref"], deck))["Iref"] == "Iref bvdd iref 100u"


@pytest.mark.parametrize("deck", ["settle", "op"])
def test_vcc_at_0_takes_the_supply_and_the_clocks_to_0(deck):
    text = _src(deck == "settle")
    by = _by_name(bench.state_text(text, STATE["vcc0_11"], deck))
    assert by["Vvcc"].split()[:4] == ["Vvcc", "vcc_ip", "0", "0"]
    assert by["Vbvcc"].split()[:4] == ["Vbvcc", "bvcc", "0", "0"]
    for name in ("cki_p", "cki_n", "ckq_p", "ckq_n"):
        w = by[f"V{name}"].split()
        assert w[:4] == [f"V{name}", name.replace("_", "_s"), "0", "0"]
    if deck == "settle":
        assert by["Vsu_ckcm"].split()[:4] == ["Vsu_ckcm", startup.CLOCK_CM_NET, "0", "0"]
    assert by["Vvdd"] == _by_name(text)["Vvdd"] and by["Vs7"] == _by_name(text)["Vs7"]   # vdd up
    assert by["Iref"] == "Iref bvdd iref 100u" and by["Rsleep"] == "Rsleep sleep 0 1k"
    assert by["Vl5"].split("PWL(")[1].split()[-1] == "1.2)"        # the streams at vdd


def test_vcc_at_0_in_the_settle_without_the_clocks_common_mode_fails():
    text = "\n".join(ln for ln in _src(True).splitlines() if not ln.startswith("Vsu_ckcm")) + "\n"
    with pytest.raises(SystemExit, match="0 lines of source Vsu_ckcm"):
        bench.state_text(text, STATE["vcc0_11"], "settle")


@pytest.mark.parametrize("deck", ["settle", "op"])
def test_iref_open_leaves_no_current_into_the_pin(deck):
    by = _by_name(bench.state_text(_src(deck == "settle"), STATE["nobias_00"], deck))
    assert by["Iref"].split()[:4] == ["Iref", "bvdd", "iref", "0"]
    assert by["Rref"].split()[:4] == ["Rref", "iref", "0", "1Meg"]
    assert by["Rsleep"] == "Rsleep sleep 0 1k"
    assert by["Vvdd"] == _by_name(_src(deck == "settle"))["Vvdd"]


def test_the_reset_state_and_the_awake_ones_leave_the_sources_as_the_lane_writes_them():
    for name in ("reset_00", "awake_00"):
        assert bench.state_text(_src(False), STATE[name], "op") == _src(False)
    # asleep: only the sleep and the reference lines
    a, b = _src(False).splitlines(), bench.state_text(_src(False), STATE["asleep_11"], "op").splitlines()
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert [x for x, _ in changed] == ["Iref bvdd iref 100u", "Rsleep sleep 0 1k"]


def test_vdd_at_0_with_streams_high_or_an_unknown_deck_fails():
    with pytest.raises(SystemExit, match="its streams are vdd's"):
        bench.supply_lines(bench.State("x", "supply", 1, 0, vdd=False, holds="none"), "op")
    with pytest.raises(SystemExit, match="no deck"):
        bench.supply_lines(STATE["vdd0"], "tran")


def test_without_holds_takes_out_every_hold_of_xtx():
    text = ("Vsu_hold su_hold 0 PWL(0 1 6000.000p 1 6500.000p 0)\n"
            "* --- start-up aid: the bias holds of xtx (benches/startup.py hold_lines), 0.1 S each\n"
            "Bsu_xtx_iref_i xtx.iref_i 0 I = 0.1*v(su_hold)*(v(xtx.iref_i)-0-(0.5))\n"
            "Bsu_xtx_cmp_out_n xtx.cmp_out_n 0 I = 0.1*v(su_hold)*(v(xtx.cmp_out_n)-0-(1.2))\n"
            "Rx a 0 1\n")
    out = bench.without_holds(text).splitlines()
    assert out == ["Vsu_hold su_hold 0 PWL(0 1 6000.000p 1 6500.000p 0)",
                   "* --- stress: no bias holds in this state (benches/stress.py without_holds)", "Rx a 0 1"]
    with pytest.raises(SystemExit, match="no bias hold"):
        bench.without_holds("Rx a 0 1\n")


def test_reset_codes_are_the_logics_pins_in_its_bias_step(tmp_path):
    # tl_top in Icarus (tests/cases/stress/tb_reset_pins.sv): in reset, and in the bias step
    # after sleep falls, the codes at the pins are RESET_CODES and every stream 0
    import subprocess
    from tl.train import RTL_SOURCES
    src = [str(ROOT / "rtl" / n) for n in RTL_SOURCES] + [str(CASES / "tb_reset_pins.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "t.vvp")] + src,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True)
    rows = {}
    for ln in ran.stdout.splitlines():
        w = ln.split()
        if w and w[0] in ("reset", "bias"):
            rows[w[0]] = dict(x.split("=") for x in w[1:])
    assert sorted(rows) == ["bias", "reset"], ran.stdout
    c = bench.RESET_CODES
    for tag, sleep, state in (("reset", "1", "0"), ("bias", "0", "1")):
        r = rows[tag]
        assert (int(r["z"]), int(r["mc"]), int(r["lc"]), int(r["tc"])) == (c.z, c.mc, c.lc, c.tc)
        assert (r["m"], r["l"], r["sel"], r["swap"], r["cmp_clk"]) == ("0", "0", "0", "0", "0")
        assert (r["sleep"], r["state"]) == (sleep, state)
    st = STATE["reset_00"]
    assert (st.msb, st.lsb, st.sleep, st.iref) == (0, 0, False, "on")
    assert bench.state_codes(st, lib.Codes(z=3, mc=4, lc=5, tc=6)) == c
    assert bench.state_codes(STATE["nobias_00"], lib.Codes(z=3, mc=4, lc=5, tc=6)) == lib.Codes(z=3, mc=4, lc=5, tc=6)


# ---------------------------------------------------------------- the figures over the states

def _result(lv_v, hv_v, vce_on, vcb_v, vce_v, veb_v):
    p = lambda d, v: stress.PairStress(d, "m", ("x", "y"), v, ("a", "b"))
    h = stress.HbtWorst(vce=p("q", vce_v), vce_on=None if vce_on is None else p("qon", vce_on),
                        vce_on_a=0.0 if vce_on is None else 1e-3, vcb=p("q", vcb_v), veb=p("q", veb_v),
                        conducting=0 if vce_on is None else 1, count=2)
    return bench.StateResult(lv=[p("mlv", lv_v)], hv=p("mhv", hv_v), hbt=h, pad_v=0.0)


@pytest.mark.parametrize("order", [("awake_00", "vdd0"), ("vdd0", "awake_00")])
def test_figures_take_the_worst_state_in_either_order(order):
    res = {"awake_00": _result(1.20, 2.0, 1.35, 1.0, 1.4, -0.5),
           "vdd0": _result(-1.95, -2.6, None, 2.1, 2.3, 0.1)}
    res = {n: res[n] for n in order}
    f = bench.figures(res, {n: STATE[n] for n in res})
    assert f["lv_max_v"][0] == pytest.approx(1.95) and f["lv_max_v"][1][0] == "vdd0"
    assert f["lv_max_awake_v"][0] == pytest.approx(1.20)
    assert f["lv_max_supply_v"][0] == pytest.approx(1.95) and f["lv_max_vdd0_v"][0] == pytest.approx(1.95)
    assert "lv_max_asleep_v" not in f and "lv_max_awake_00_v" not in f
    assert f["hbt_vce_on_max_v"][0] == pytest.approx(1.35) and f["hbt_vce_on_max_v"][1][0] == "awake_00"
    assert (f["hbt_vcb_max_v"][0], f["hbt_vce_max_v"][0], f["hbt_vbe_rev_max_v"][0]) == (
        pytest.approx(2.1), pytest.approx(2.3), pytest.approx(0.1))
    assert f["hv_mos_max_v"][0] == pytest.approx(2.6) and f["hv_mos_max_v"][1][0] == "vdd0"


@pytest.mark.parametrize("a,b,state", [(1.5, 1.7, "reset_00"), (1.7, 1.5, "awake_00")])
def test_the_larger_conducting_vce_of_two_states(a, b, state):
    res = {"awake_00": _result(1.0, 1.0, a, 1.0, 1.0, -0.5), "reset_00": _result(1.0, 1.0, b, 1.0, 1.0, -0.5)}
    f = bench.figures(res, {n: STATE[n] for n in res})
    assert f["hbt_vce_on_max_v"][0] == pytest.approx(1.7) and f["hbt_vce_on_max_v"][1][0] == state


def test_no_conducting_hbt_in_any_state_fails():
    res = {"vdd0": _result(1.0, 1.0, None, 1.0, 1.0, -0.5)}
    with pytest.raises(SystemExit, match="no HBT conducts"):
        bench.figures(res, {"vdd0": STATE["vdd0"]})
    with pytest.raises(SystemExit, match="no state"):
        bench.figures({}, {})


def test_the_states_without_holds_settle_short_at_a_fine_ceiling():
    assert bench.settle_times(STATE["vdd0"]) == (1e-3, 0.95e-3, 10e-6)
    assert bench.settle_times(STATE["nobias_00"]) == (1e-3, 0.95e-3, 10e-6)
    assert bench.settle_times(STATE["reset_00"]) == (0.1, 0.095, 1e-3)
    assert bench.settle_times(STATE["asleep_11"]) == (0.1, 0.095, 1e-3)
    text = "t\n.control\nrun\n.endc\n.end\n"
    ctl = bench.control_settle(text, "x.raw", bench.settle_times(STATE["vdd0"])).splitlines()
    assert ctl[2].split("$")[0].split() == ["tran", "1n", "0.001", "0.00095", "1e-05", "uic"]
    ctl = bench.control_settle(text, "x.raw").splitlines()
    assert ctl[2].split("$")[0].split() == ["tran", "1n", "0.1", "0.095", "0.001", "uic"]


def test_the_op_saves_the_hbts_currents_before_its_analysis():
    saves = ["save all", "save @q.xa.qnpn13g2[ic]"]
    assert bench.op_commands(TT, "x", saves)[:4] == ["save all", "save @q.xa.qnpn13g2[ic]", bench.OP_OPTRAN,
                                                     "set numdgt=10"]
    ss = bench.op_commands(SS, "x", saves)
    assert ss[:2] == saves and ss[3].startswith("dc temp 27 104.5625 ")


def test_the_states_without_holds_settle_under_gear_the_others_under_trap():
    assert bench.settle_options(STATE["vdd0"]).split("$")[0].split() == [".options", "method=gear", "reltol=1e-3", "klu"]
    assert bench.settle_options(STATE["vcc0_11"]) == bench.SHORT_SETTLE_OPTIONS
    assert bench.settle_options(STATE["reset_00"]) == bench.SETTLE_OPTIONS
    assert bench.SETTLE_OPTIONS.split("$")[0].split()[1] == "method=trap"


def test_a_state_without_holds_is_run_again_under_trap(monkeypatch):
    """A state without holds that fails under gear runs once more under trap; failing under both
    stops the bench naming both; a state with holds runs once, under its own options."""
    by_name = {st.name: st for st in bench.STATES}
    calls = []

    def once(run_dir, header, netlist, st, c, codes, start, ohms, devices=None, method="gear"):
        calls.append((st.name, method))
        if method in fail:
            raise bench.BenchError(f"planted failure under {method}")
        return method

    monkeypatch.setattr(bench, "run_state_once", once)
    fail = {"gear"}
    assert bench.run_state(None, None, None, by_name["nobias_00"], None, None, None, None) == "trap"
    assert calls == [("nobias_00", "gear"), ("nobias_00", "trap")]
    calls.clear(); fail = {"trap"}
    assert bench.run_state(None, None, None, by_name["vdd0"], None, None, None, None) == "gear"
    assert calls == [("vdd0", "gear")]
    calls.clear(); fail = {"gear", "trap"}
    with pytest.raises(bench.BenchError, match="under gear: planted failure under gear; under trap"):
        bench.run_state(None, None, None, by_name["vcc0_11"], None, None, None, None)
    calls.clear(); fail = {"gear"}           # the fake's default method: a state with holds passes none
    with pytest.raises(bench.BenchError, match="planted failure under gear"):
        bench.run_state(None, None, None, by_name["awake_00"], None, None, None, None)
    assert calls == [("awake_00", "gear")]


def test_settle_options_under_trap_on_the_retry():
    by_name = {st.name: st for st in bench.STATES}
    trap = bench.settle_options(by_name["nobias_00"], "trap")
    assert trap.split("$")[0].split() == [".options", "method=trap", "reltol=1e-3", "klu"]
    assert bench.settle_options(by_name["awake_00"], "trap") == bench.SETTLE_OPTIONS
    with pytest.raises(bench.BenchError):
        bench.settle_options(by_name["nobias_00"], "euler")


def test_the_start_grid_is_left_out_asleep_and_for_a_state_without_holds_under_gear():
    assert not bench.start_grid(STATE["nobias_00"]) and not bench.start_grid(STATE["vdd0"], "gear")
    assert bench.start_grid(STATE["nobias_00"], "trap") and bench.start_grid(STATE["vcc0_11"], "trap")
    for name in ("reset_00", "awake_10", "awake_01"):
        assert bench.start_grid(STATE[name]) and bench.start_grid(STATE[name], "trap")
    for name in ("asleep_00", "asleep_11"):                  # asleep: no grid
        assert not bench.start_grid(STATE[name])


@pytest.mark.parametrize("corner, st", [("SS", "nobias_00"), ("FF", "nobias_00"), ("SS", "vcc0_11"),
                                        ("SS", None)])
def test_the_sweep_command_gives_every_point_in_ngspice(tmp_path, corner, st):
    """The op's temperature sweep command, run by ngspice on a resistor: n + 1 points, the last at
    the corner's temperature (27 to 100 C in 15 steps of 4.867 C once lost its last point)."""
    c = {"SS": SS, "FF": FF}[corner]
    state = STATE[st] if st else None
    start, step, n = bench.temp_sweep(c, state)
    cmd = bench.op_commands(c, "x", st=state)[1]
    deck = tmp_path / "sweep.sp"
    deck.write_text("sweep\nV1 a 0 1\nR1 a 0 1k\n.control\n" + cmd.split("$")[0]
                    + "\nset filetype=ascii\nwrite x.raw\nquit\n.endc\n.end\n")
    import subprocess
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    text = (tmp_path / "x.raw").read_text()
    points = int(text.split("No. Points:")[1].split()[0])
    assert points == n
    nvars = int(text.split("No. Variables:")[1].split()[0])
    values = text.split("Values:")[1].split()          # each point: its index, then nvars values
    last = float(values[(n - 1) * (nvars + 1) + 1])     # the sweep's temperature, the first
    assert len(values) == n * (nvars + 1)
    assert last == pytest.approx(c.temp, abs=1e-6)
