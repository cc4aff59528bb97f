"""benches.offset_budget: a deck figure read from each sample's log of a signoff sim run."""

import pytest

from benches import offset_budget as ob


def write_run(root, corner, values, bench="blk_calpath", figure="calpath_offset_mv"):
    for k, v in enumerate(values, 1):
        d = root / "spec" / bench / f"{corner}_sample_{k}"
        d.mkdir(parents=True)
        text = "Circuit: calpath\n" if v is None else f"calpath_flip_s0_mv = -1\n{figure} = {v}\ncalpath_mean_mv = 0.01\n"
        (d / "run.log").write_text(text)


def test_reads_every_sample_in_order(tmp_path, capsys):
    write_run(tmp_path, "tt", [1.0, -1.0, 2.0, -2.0])
    write_run(tmp_path, "ss", [10.0, 20.0])                 # another corner is not read
    assert ob.sample_figures(tmp_path, "blk_calpath", "tt", "calpath_offset_mv") == [1.0, -1.0, 2.0, -2.0]
    assert ob.main([str(tmp_path), "--min-samples", "4"]) == 0
    out = capsys.readouterr().out
    assert "calpath_offset_mv_n = 4" in out
    assert "calpath_offset_mv_sigma = 1.8257" in out       # sqrt(10 / 3)


def test_one_figure_of_a_longer_name_is_not_taken():
    text = "calpath_offset_mv_other = 5\ncalpath_offset_mv = -3.5\n"
    assert ob.figure_in_log(text, "calpath_offset_mv", "log") == -3.5


@pytest.mark.parametrize("values", [
    [1.0, None, 2.0],              # a sample whose deck stopped before its figure
    [1.0, "nan", 2.0],
    [1.0, "garbled", 2.0],
])
def test_a_failed_sample_stops(tmp_path, values):
    write_run(tmp_path, "tt", values)
    with pytest.raises(ob.BudgetError):
        ob.sample_figures(tmp_path, "blk_calpath", "tt", "calpath_offset_mv")


def test_a_figure_printed_twice_stops():
    with pytest.raises(ob.BudgetError):
        ob.figure_in_log("calpath_offset_mv = 1\ncalpath_offset_mv = 2\n", "calpath_offset_mv", "log")


def test_missing_folder_gap_and_too_few_samples_stop(tmp_path):
    with pytest.raises(ob.BudgetError):
        ob.sample_figures(tmp_path, "blk_calpath", "tt", "calpath_offset_mv")      # no run
    write_run(tmp_path, "tt", [1.0, 2.0, 3.0])
    (tmp_path / "spec" / "blk_calpath" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(ob.BudgetError):
        ob.sample_figures(tmp_path, "blk_calpath", "tt", "calpath_offset_mv")      # a log missing
    (tmp_path / "spec" / "blk_calpath" / "tt_sample_2" / "run.log").write_text("calpath_offset_mv = 2\n")
    (tmp_path / "spec" / "blk_calpath" / "tt_sample_5").mkdir()
    with pytest.raises(ob.BudgetError):
        ob.sample_figures(tmp_path, "blk_calpath", "tt", "calpath_offset_mv")      # 1, 2, 3, 5
    (tmp_path / "spec" / "blk_calpath" / "tt_sample_5").rmdir()
    with pytest.raises(ob.BudgetError):
        ob.main([str(tmp_path), "--min-samples", "16"])                         # 3 of 16
