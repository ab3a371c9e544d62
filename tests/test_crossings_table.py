"""Tests of crossings/table.py: figures and verdicts read back from a run folder."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "crossings"))
import table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test mux Ron | at most 1000 | 188.97 | Ohm | slow_cold | 188.97 | 188.97 | met on the schematic |
| cutoff | at least 0.9, at most 1.1 | 1.13 | MHz | slow_cold | 1.13 | 1.13 | missed on the schematic |
"""


def test_figures_known_answer():
    log = ("gbp_mhz_c8 = 8.76795\nugf                 =  7.459010e+06\n"
           "pm_deg_c0 = -1.5e+01\nop_fallbacks = 0\nop_fallbacks = 2\n")
    f = table.figures(log)
    assert f == {"gbp_mhz_c8": 8.76795, "pm_deg_c0": -15.0, "op_fallbacks": 2.0}


def test_figures_garbled_lines_are_not_figures():
    assert table.figures("fc_mhz = nan\nfc_mhz = 1.0.2\n# code = 7\n") == {}


def test_table_rows_keep_each_verdict():
    rows = table.table_rows(TABLE)
    assert rows["test mux Ron"] == ("at most 1000", "met on the schematic")
    assert rows["cutoff"][1] == "missed on the schematic"
    assert table.short(rows["cutoff"][1]) == "**missed**"
    assert table.short(rows["test mux Ron"][1]) == "met"


def test_bench_figures_need_exactly_one_run(tmp_path):
    assert table.bench_figures(tmp_path, "tmux") == {}
    for name in ("a", "b"):
        (tmp_path / "spec" / "tmux" / name).mkdir(parents=True)
    assert table.bench_figures(tmp_path, "tmux") == {}


def test_bench_figures_read_run_and_post_logs(tmp_path):
    d = tmp_path / "spec" / "tmux" / "slow_cold_temp_-40.0"
    d.mkdir(parents=True)
    (d / "run.log").write_text("ron_max_ohm = 188.972\n")
    (d / "post.log").write_text("op_fallbacks = 1\n")
    assert table.bench_figures(tmp_path, "tmux") == {"ron_max_ohm": 188.972, "op_fallbacks": 1.0}


def test_missing_run_fails(tmp_path):
    with pytest.raises(table.ReportError):
        table.write(tmp_path, tmp_path / "out.md")
