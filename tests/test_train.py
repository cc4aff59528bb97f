"""tl.train: a cold training of tl_top on the tt plant file (cocotb on Icarus),
the budget when it does not reach data, and a bad parameter file refused before a build."""

import json

import pytest

from tl import plant
from tl.train import CLK_HZ, train

TT = "tests/cases/plant_tt.json"


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    return train(TT, tmp_path_factory.mktemp("train_tt"))


def test_cold_training_reaches_data_with_ideal_codes(trained):
    ideal = plant.ideal_codes(plant.load_params(TT))
    assert trained.reached_data
    assert trained.state == "data"
    assert trained.flags == ()
    for name in ("z", "mc", "lc"):
        assert abs(getattr(trained, name) - getattr(ideal, name)) <= 1, name
    assert trained.tc == 10                         # TC register's reset value


def test_train_us_is_cycles_at_160_mhz(trained):
    assert trained.train_us == pytest.approx(trained.cycles / CLK_HZ * 1e6)
    # bias 64 cycles + 50 comparisons of 17 to 51 cycles (tl_regs's header): 1537 cycles
    assert 1400 < trained.cycles < 1700
    assert trained.train_us < 20.0


def test_trace_has_every_comparison_in_order(trained):
    steps = [r.step for r in trained.trace]
    assert steps == ["zcal"] * 10 + ["ltrim"] * 40
    assert [r.codes.sel for r in trained.trace[10:22]] == [3] * 12          # mc at level 1
    assert [r.codes.level for r in trained.trace[22:34]] == [0] * 12        # lc at level 0
    assert [r.codes.sel for r in trained.trace[22:34]] == [2] * 12
    assert [r.codes.level for r in trained.trace[34:42]] == [1] * 8
    assert [r.codes.sel for r in trained.trace[34:42]] == [3] * 8           # mc's window
    assert [r.codes.level for r in trained.trace[42:]] == [0] * 8
    assert [r.codes.sel for r in trained.trace[42:]] == [2] * 8             # lc's window
    assert all(r.decision == r.out_p ^ r.codes.swap for r in trained.trace)
    assert [r.codes.swap for r in trained.trace[:10]] == [0] * 5 + [1] * 5
    cycles = [r.cycle for r in trained.trace]
    assert cycles == sorted(cycles) and cycles[0] > 64                      # after the bias step
    # the first trial of every search is the MSB
    assert trained.trace[0].codes.z == 16 and trained.trace[10].codes.mc == 32
    # mc tracks lc through the lc search from the first mc pair's result m1 (lc's first trial
    # is 32, where mc is m1 itself): mc = clamp(m1 + floor((lc - 32) / 2))
    assert trained.trace[22].codes.lc == 32
    m1 = trained.trace[22].codes.mc
    assert [r.codes.mc for r in trained.trace[22:34]] == [
        plant.tracked_mc(m1, r.codes.lc) for r in trained.trace[22:34]]
    assert len({r.codes.mc for r in trained.trace[22:34]}) > 1              # it moved
    # the mc window's first trial is the first mc search's swap 0 result (its last trial, less
    # its trial bit when d = 0) shifted by floor((q2 - 32) / 2), q2 the lc pair's result, which
    # lc holds through the mc window
    def result(r, code):                    # a search's result from its last trial
        return getattr(r.codes, code) if r.decision else getattr(r.codes, code) - 1
    last = trained.trace[15]
    assert last.codes.swap == 0 and trained.trace[16].codes.swap == 1
    q2 = trained.trace[34].codes.lc
    assert {r.codes.lc for r in trained.trace[34:42]} == {q2}
    assert trained.trace[34].codes.mc == plant.tracked_mc(result(last, "mc"), q2)
    # the lc window's first trial is the lc pair's swap 0 result; mc tracks lc through it from
    # the mc window's result m3 at q2: mc = clamp(m3 + floor((lc - 32) / 2) - floor((q2 - 32) /
    # 2)), search 2's tracking from m1' = m3 - floor((q2 - 32) / 2)
    assert trained.trace[27].codes.swap == 0 and trained.trace[28].codes.swap == 1
    assert trained.trace[42].codes.lc == result(trained.trace[27], "lc")
    assert trained.trace[37].codes.swap == 0 and trained.trace[38].codes.swap == 1
    m3 = (result(trained.trace[37], "mc") + result(trained.trace[41], "mc") + 1) // 2
    m1_again = m3 - (q2 - 32) // 2
    assert [r.codes.mc for r in trained.trace[42:]] == [
        plant.tracked_mc(m1_again, r.codes.lc) for r in trained.trace[42:]]
    assert trained.mc == plant.tracked_mc(m1_again, trained.lc)


def test_not_trained_within_the_budget(tmp_path):
    result = train(TT, tmp_path, max_cycles=600)
    assert not result.reached_data
    assert result.cycles == 600
    assert result.train_us == pytest.approx(600 / CLK_HZ * 1e6)


def test_bad_parameter_file_fails_before_a_build(tmp_path):
    data = json.loads(open(TT).read())
    del data["ladder_v"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    with pytest.raises(plant.PlantError, match="missing key"):
        train(bad, tmp_path / "run")
    assert not (tmp_path / "run").exists()
