"""Tests of model/record.py: figures read from the runs' logs, and a missing one fails."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import record  # noqa: E402


def _run(tmp_path, bench, corner, figs):
    d = tmp_path / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()) + "# note\n")


def test_sweep_table(tmp_path):
    for i, c in enumerate(record.CORNERS):
        figs = {f"fc_c{k}_mhz": 1.3 - 0.04 * k + 0.01 * i for k in range(16)}
        figs.update({f"ripple_c{k}_db": 0.5 for k in range(16)})
        _run(tmp_path, "model_sweep", c, figs)
    md, png = tmp_path / "t.md", tmp_path / "t.png"
    record.sweep(tmp_path, md, png, "a test run")
    rows = [ln for ln in md.read_text().splitlines() if ln.startswith("| ") and ln[2].isdigit()]
    assert len(rows) == 16
    assert rows[0].startswith("| 0 | 1.3000 | 1.3100 | 1.3200 |")
    assert rows[15].startswith("| 15 | 0.7000 |")
    assert png.stat().st_size > 0


def test_missing_figure_or_log_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.figures(tmp_path, "model_long", "tt")
    _run(tmp_path, "model_long", "tt", {"code": 7})
    with pytest.raises(record.RecordError):
        record.long(tmp_path, tmp_path / "l.md", "a test run")


def test_sweep_marks_unfitted_code(tmp_path):
    for c in record.CORNERS:
        figs = {f"fc_c{k}_mhz": 1.3 - 0.04 * k for k in range(1, 16)}
        figs.update({f"ripple_c{k}_db": 0.5 for k in range(1, 16)})
        if c == "ff_hot":
            figs["unfitted_c0"] = 1
        else:
            figs.update({"fc_c0_mhz": 1.3, "ripple_c0_db": 0.5})
        _run(tmp_path, "model_sweep", c, figs)
    md = tmp_path / "t.md"
    record.sweep(tmp_path, md, tmp_path / "t.png", "a test run")
    assert "| 0 | 1.3000 | 1.3000 | no fit |" in md.read_text()
    # a code missing without the mark still fails
    (tmp_path / "spec" / "model_sweep" / "tt" / "command.log").write_text("fc_c0_mhz = 1.3\n")
    with pytest.raises(record.RecordError):
        record.sweep(tmp_path, md, tmp_path / "t.png", "a test run")
