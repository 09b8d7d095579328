# ----------------------------------------------------------------------
# test_bench_minutes.py  Tests of the bench minutes table
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import bench_minutes as bm  # noqa: E402


def run_folder(root, bench, corner, seconds):
    """A run folder whose files span the given seconds."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, moment in (("header.spice", 1000.0), ("run.log", 1000.0 + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (moment, moment))


def test_minutes_of_each_folder_and_their_sum(tmp_path, capsys):
    run_folder(tmp_path, "settle", "tt", 1500)
    run_folder(tmp_path, "pump", "ss_hot", 90)
    found = bm.bench_minutes(tmp_path)
    assert found["settle", "tt"] == pytest.approx(25.0)
    assert found["pump", "ss_hot"] == pytest.approx(1.5)
    assert bm.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split()[-2] == "26.5"


def test_a_run_without_folders_fails(tmp_path):
    assert bm.main([str(tmp_path)]) == 1
    (tmp_path / "spec" / "pump" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bm.bench_minutes(tmp_path)
