# ----------------------------------------------------------------------
# test_tspc_measure.py  Known answers for the tspc sweep reader
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tspc_measure  # noqa: E402
import waves  # noqa: E402


def write_point(folder, ghz, output_ratio):
    """A sweep point whose output runs at output_ratio times the input (0 for stuck low)."""
    frequency = ghz * 1e9
    t = np.linspace(0.0, 48 / frequency, 48 * 50 + 1)
    clock = np.where((t * frequency) % 1.0 < 0.5, 1.2, 0.0)
    if output_ratio:
        fb = np.where((t * frequency * output_ratio) % 1.0 < 0.5, 1.2, 0.0)
    else:
        fb = np.zeros_like(t)
    rows = np.column_stack([t, np.full_like(t, 1.2), clock, fb])
    text = "time v(vdd) v(clk) v(fb)\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows)
    (folder / f"tspc_ghz_{ghz}").write_text(text)


def test_divides_up_to_failure(tmp_path):
    for ghz in (0.8, 1.0, 1.6):
        write_point(tmp_path, ghz, 0.5)
    write_point(tmp_path, 2.0, 1.0)
    values, _ = tspc_measure.figures(tmp_path)
    assert values["f_max_ghz"] == pytest.approx(1.6)


def test_wrong_ratio_fails(tmp_path):
    write_point(tmp_path, 0.8, 0.25)
    values, _ = tspc_measure.figures(tmp_path)
    assert values["f_max_ghz"] == 0.0


def test_stuck_output_fails(tmp_path):
    write_point(tmp_path, 0.8, 0.5)
    write_point(tmp_path, 1.0, 0)
    values, _ = tspc_measure.figures(tmp_path)
    assert values["f_max_ghz"] == pytest.approx(0.8)


def test_pass_after_failure_not_counted():
    assert tspc_measure.f_max_ghz([(0.8, True), (1.2, False), (1.6, True)]) == pytest.approx(0.8)
    assert tspc_measure.f_max_ghz([(1.6, True), (1.2, False), (0.8, True)]) == pytest.approx(0.8)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(tspc_measure.MeasureError):
        tspc_measure.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "tspc_ghz_0.8").write_text("time v(vdd) v(clk) v(fb)\n0 1.2 x 0\n1e-9 1.2 0 0\n")
    with pytest.raises(waves.WaveError):
        tspc_measure.figures(tmp_path)


def test_command_line_exit_code(tmp_path):
    assert tspc_measure.main(["tspc_measure", str(tmp_path)]) == 1
