"""benches/offset_bounds.py: a signoff run's sigma row and its chi-square bounds."""
import re

import pytest

import meas
import offset_bounds

HEAD = "row,where,value,unit,netlist\n"
CONFIG = """
[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 5
samples = 100
statistic = "sigma"
"""


def run_dir(tmp_path, rows: str):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(HEAD + rows)
    (tmp_path / "c.toml").write_text(CONFIG)
    return tmp_path, tmp_path / "c.toml"


def test_known_bounds(tmp_path):
    row = 'offset_sigma,"tt, sigma of 100 samples",2.0,mV,schematic\n'
    run, config = run_dir(tmp_path, "op_fallbacks_offset,tt,0.0,,schematic\n" + row + row)
    (line,) = offset_bounds.bounds(run, config, "offset_sigma")
    m = re.fullmatch(r"offset_sigma at tt: sigma 2\.000 mV from 100 samples, "
                     r"95% bounds (\S+) to (\S+) mV", line)
    assert m, line
    assert float(m.group(1)) == pytest.approx(1.756, abs=0.002)
    assert float(m.group(2)) == pytest.approx(2.324, abs=0.002)


def test_wrong_count_fails(tmp_path):
    run, config = run_dir(tmp_path, 'offset_sigma,"tt, sigma of 10 samples",2.0,mV,schematic\n')
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(run, config, "offset_sigma")


@pytest.mark.parametrize("rows", [
    "",                                                              # no row
    'offset_sigma,tt sample 1,2.0,mV,schematic\n',                   # not a sigma
    'offset_sigma,"tt, sigma of 100 samples",two,mV,schematic\n',    # value
    'offset_sigma,"tt, sigma of 100 samples",2.0\n',                 # cut short
    'offset_sigma,"tt, sigma of 100 samples",2.0,mV,schematic\n'
    'offset_sigma,"tt, sigma of 100 samples",2.1,mV,schematic\n',    # two answers
])
def test_garbled_table_fails(tmp_path, rows):
    run, config = run_dir(tmp_path, rows)
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(run, config, "offset_sigma")


def test_missing_table_or_row_fails(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(tmp_path, tmp_path / "c.toml", "offset_sigma")
    run, config = run_dir(tmp_path, 'offset_sigma,"tt, sigma of 100 samples",2.0,mV,schematic\n')
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(run, config, "no_such_row")
    (tmp_path / "spec" / "values.csv").write_text("a,b\n")
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(run, config, "offset_sigma")


def test_main_exit_status(tmp_path, capsys):
    run, config = run_dir(tmp_path, 'offset_sigma,"tt, sigma of 100 samples",2.526,mV,schematic\n')
    assert offset_bounds.main(["x", str(run), str(config)]) == 0
    assert "2.218 to 2.935 mV" in capsys.readouterr().out
    assert offset_bounds.main(["x", str(tmp_path / "none"), str(config)]) == 1


SHIFT = CONFIG + """
[[spec]]
name = "offset_shift"
figure = "offset.vos_shift_mv"
min = -10
max = 10
samples = 100
statistic = "3sigma"
"""


def test_shift_mean_and_sigma(tmp_path):
    run, _ = run_dir(tmp_path, 'offset_shift,"tt, 3sigma of 100 samples",-5.0,mV,schematic\n'
                               'offset_shift,"tt, 3sigma of 100 samples",7.0,mV,schematic\n')
    (tmp_path / "c.toml").write_text(SHIFT)
    (line,) = offset_bounds.bounds(run, tmp_path / "c.toml", "offset_shift")
    # mean 1, sigma 2; the upper bound 2.324 gives 1 -+ 6.97
    assert line.startswith("offset_shift at tt: mean 1.000 mV, sigma 2.000 mV from 100 samples")
    m = re.search(r"at the upper bound (\S+) to (\S+) mV$", line)
    assert float(m.group(1)) == pytest.approx(-5.97, abs=0.01)
    assert float(m.group(2)) == pytest.approx(7.97, abs=0.01)


def test_shift_order_does_not_matter(tmp_path):
    run, _ = run_dir(tmp_path, 'offset_shift,"tt, 3sigma of 100 samples",7.0,mV,schematic\n'
                               'offset_shift,"tt, 3sigma of 100 samples",-5.0,mV,schematic\n')
    (tmp_path / "c.toml").write_text(SHIFT)
    assert "mean 1.000 mV, sigma 2.000 mV" in offset_bounds.bounds(run, tmp_path / "c.toml", "offset_shift")[0]


def test_shift_with_one_bound_fails(tmp_path):
    run, _ = run_dir(tmp_path, 'offset_shift,"tt, 3sigma of 100 samples",7.0,mV,schematic\n')
    (tmp_path / "c.toml").write_text(SHIFT)
    with pytest.raises(meas.MeasureError):
        offset_bounds.bounds(run, tmp_path / "c.toml", "offset_shift")


def test_main_several_rows(tmp_path, capsys):
    run, _ = run_dir(tmp_path, 'offset_sigma,"tt, sigma of 100 samples",2.526,mV,schematic\n'
                               'offset_shift,"tt, 3sigma of 100 samples",-5.0,mV,schematic\n'
                               'offset_shift,"tt, 3sigma of 100 samples",7.0,mV,schematic\n')
    (tmp_path / "c.toml").write_text(SHIFT)
    assert offset_bounds.main(["x", str(run), str(tmp_path / "c.toml"), "offset_sigma", "offset_shift"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and out[1].startswith("offset_shift at tt: mean 1.000 mV")
