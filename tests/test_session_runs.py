"""Runs shared by the test session"""

import pytest

from benchtools import once


def test_second_asker_reads_the_first_run(tmp_path):
    calls = []

    def compute(folder):
        calls.append(folder)
        (folder / "run.log").write_text("ran\n")
        return {"figure": 1.5}

    first = once(tmp_path, "figure", compute)
    second = once(tmp_path, "figure", compute)
    assert first == second == {"figure": 1.5}
    assert calls == [tmp_path / "figure"]
    assert (tmp_path / "figure" / "run.log").read_text() == "ran\n"


def test_failed_run_is_not_kept(tmp_path):
    calls = []

    def failing(folder):
        calls.append(folder)
        raise RuntimeError("ngspice failed")

    for _ in range(2):
        with pytest.raises(RuntimeError, match="ngspice failed"):
            once(tmp_path, "figure", failing)
    assert len(calls) == 2
    assert not (tmp_path / "figure.pickle").exists()


def test_names_do_not_share(tmp_path):
    assert once(tmp_path, "a", lambda folder: 1) == 1
    assert once(tmp_path, "b", lambda folder: 2) == 2
