"""The lane bench's AMI tables: the committed ami/tl_tables.h, always; another header only with
--stage ideal or --reuse, and never under signoff (refused before any simulation)."""
import pytest

from benches import lane, lib


@pytest.mark.parametrize("argv", [["--ami-tables", "tests/cases/ami_tables_standin.h"],
                                  ["--stage", "drv", "--ami-tables", "tests/cases/ami_tables_standin.h"],
                                  ["--stage", "mux", "--codes", "design", "--ami-tables", "ami/tl_tables.h"]])
def test_other_tables_are_refused_for_a_transistor_stage(tmp_path, monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lib.BenchError, match="--ami-tables is for --stage ideal and --reuse only"):
        lane.main(argv + ["--out", str(tmp_path)])
    assert not any(tmp_path.iterdir())                  # nothing ran


def test_other_tables_are_refused_under_signoff_even_for_the_stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(lib.BenchError, match="never under signoff"):
        lane.main(["--stage", "ideal", "--ami-tables", "tests/cases/ami_tables_standin.h"])
    with pytest.raises(lib.BenchError, match="never under signoff"):
        lane.main(["--reuse", str(tmp_path), "--reuse-corner", "tt",
                   "--ami-tables", "tests/cases/ami_tables_standin.h"])

