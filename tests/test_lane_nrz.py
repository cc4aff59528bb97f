"""The lane bench under an NRZ row ($SIGNOFF_NRZ: "1" under signoff run, "1.0" under signoff sim
--at nrz=1, as seen in this change's runs): the slice has no NRZ mode yet, so a non-zero value
stops the bench before anything runs, and so does a value that is not a number; absent or a
number equal to 0 is PAM4 and passes the check."""
import pytest

from benches import lane, lib


@pytest.mark.parametrize("value, match", [("1.0", "NRZ mode is not built"),
                                          ("1", "NRZ mode is not built"),
                                          ("-1", "NRZ mode is not built"),
                                          ("", "is not a number"),
                                          ("yes", "is not a number")])
def test_an_nrz_or_garbled_run_is_refused_before_anything_runs(tmp_path, monkeypatch, value, match):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_NRZ", value)
    with pytest.raises(lib.BenchError, match=match):
        lane.main(["--stage", "ideal", "--out", str(tmp_path)])
    assert not any(tmp_path.iterdir())                  # nothing ran


@pytest.mark.parametrize("value", [None, "0", "0.0"])
def test_pam4_passes_the_nrz_check(tmp_path, monkeypatch, value):
    """Absent or 0: the bench goes on past the check (here to the refusal of other tables
    under signoff, which comes next and runs nothing)."""
    if value is None:
        monkeypatch.delenv("SIGNOFF_NRZ", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NRZ", value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(lib.BenchError, match="never under signoff"):
        lane.main(["--stage", "ideal", "--ami-tables", "tests/cases/ami_tables_standin.h"])
