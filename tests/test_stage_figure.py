"""The stage document's conversion figure, drawn from a hand-made wrdata file."""
import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stage_conversion", ROOT / "doc/figures/stage_conversion.py")
stage_conversion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_conversion)


def write_data(path, edges, columns=None):
    """wrdata layout: a time and value pair for each signal; CLK rises at each edge."""
    time = np.linspace(0, 3e-6, 3001)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 500e-9)] = 3.3
    signals = [clock] + [np.full_like(time, 1.65)] * (len(stage_conversion.SIGNALS) - 1)
    table = np.column_stack([column for signal in signals for column in (time, signal)])
    if columns is not None:
        table = table[:, :columns]
    np.savetxt(path, table)


def test_figure_of_the_last_whole_conversion(tmp_path):
    write_data(tmp_path / "conversion.txt", [50e-9, 1050e-9, 2050e-9])
    figure = tmp_path / "figure.png"
    assert stage_conversion.main([str(tmp_path / "conversion.txt"), "--out", str(figure)]) == 0
    assert figure.stat().st_size > 1000
    time, signals = stage_conversion.read(tmp_path / "conversion.txt")
    start, end = stage_conversion.last_conversion(time, signals["CLK"])
    # the last two rising edges, to the 1 ns grid of the file
    assert abs(start - 1050e-9) <= 1e-9 and abs(end - 2050e-9) <= 1e-9


def test_one_edge_gives_no_figure(tmp_path):
    write_data(tmp_path / "conversion.txt", [50e-9])
    figure = tmp_path / "figure.png"
    assert stage_conversion.main([str(tmp_path / "conversion.txt"), "--out", str(figure)]) == 1
    assert not figure.exists()


def test_missing_column_or_file_fails(tmp_path):
    write_data(tmp_path / "conversion.txt", [50e-9, 1050e-9], columns=2 * len(stage_conversion.SIGNALS) - 2)
    assert stage_conversion.main([str(tmp_path / "conversion.txt"), "--out", str(tmp_path / "a.png")]) == 1
    assert stage_conversion.main([str(tmp_path / "absent.txt"), "--out", str(tmp_path / "b.png")]) == 1
