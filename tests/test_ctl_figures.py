"""Known-answer tests of flow/ctl_figures.py (culmen_ctl slacks and route violations)."""
import pathlib

import pytest

import ctl_figures
from ctl_figures import FigureError

CASES = pathlib.Path(__file__).parent / "cases"
SLOW = CASES / "ctl_sta_slow.rpt"
FAST = CASES / "ctl_sta_fast.rpt"
DRC_TWO = CASES / "ctl_drc_two.rpt"
ROUTE_LOG = CASES / "ctl_route.log"


def clean_drc(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    return path


def test_known_answer(tmp_path):
    values = ctl_figures.figures(SLOW, FAST, clean_drc(tmp_path), ROUTE_LOG)
    assert values == {"setup_slack_ns": 77.3195, "hold_slack_ns": 0.1872, "route_violations": 0}


def test_setup_and_hold_not_swapped():
    # each report carries both kinds, with unequal values either way round
    assert ctl_figures.worst_slack(SLOW.read_text(), "max") == 77.3195
    assert ctl_figures.worst_slack(SLOW.read_text(), "min") == 0.4096
    assert ctl_figures.worst_slack(FAST.read_text(), "max") == 78.9340
    assert ctl_figures.worst_slack(FAST.read_text(), "min") == 0.1872


def test_corners_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(FigureError, match="slow"):
        ctl_figures.figures(FAST, SLOW, clean_drc(tmp_path), ROUTE_LOG)


def test_negative_slack_keeps_its_sign():
    report = "liberty x__ss_y.lib\nworst slack max 1.5\nworst slack min -0.0312\n"
    assert ctl_figures.worst_slack(report, "min") == -0.0312
    assert ctl_figures.worst_slack("worst slack max -2e-01\n", "max") == -0.2


def test_garbled_slack_fails():
    with pytest.raises(FigureError):
        ctl_figures.worst_slack("worst slack max 7x.3\nworst slack min 0.1\n", "max")
    with pytest.raises(FigureError):
        ctl_figures.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")
    with pytest.raises(FigureError):
        ctl_figures.worst_slack("", "min")


def test_violations_counted():
    assert ctl_figures.drc_violations(DRC_TWO.read_text()) == 2
    assert ctl_figures.drc_violations("\n") == 0


def test_last_router_count_taken():
    assert ctl_figures.router_violations(ROUTE_LOG.read_text()) == 0
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert ctl_figures.router_violations(log) == 3


def test_report_and_log_must_agree(tmp_path):
    with pytest.raises(FigureError, match="2 violations"):
        ctl_figures.figures(SLOW, FAST, DRC_TWO, ROUTE_LOG)
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 2.\n")
    assert ctl_figures.figures(SLOW, FAST, DRC_TWO, log)["route_violations"] == 2


def test_garbled_drc_report_fails():
    with pytest.raises(FigureError):
        ctl_figures.drc_violations("Segmentation fault\n")
    with pytest.raises(FigureError):
        ctl_figures.drc_violations("  violation type: Short\n    srcs: net:a net:b\n")
    with pytest.raises(FigureError):
        ctl_figures.router_violations("[INFO DRT-0194] Start detail routing.\n")


def test_missing_files_fail(tmp_path):
    missing = tmp_path / "absent.rpt"
    for args in [(missing, FAST, clean_drc(tmp_path), ROUTE_LOG),
                 (SLOW, missing, clean_drc(tmp_path), ROUTE_LOG),
                 (SLOW, FAST, missing, ROUTE_LOG),
                 (SLOW, FAST, clean_drc(tmp_path), missing)]:
        with pytest.raises(FigureError, match="cannot read"):
            ctl_figures.figures(*args)


def test_main_exits_non_zero_without_a_figure(tmp_path, capsys):
    assert ctl_figures.main(["x", str(SLOW), str(FAST), str(tmp_path / "no.rpt"), str(ROUTE_LOG)]) == 1
    assert ctl_figures.main(["x", str(SLOW)]) == 2
    assert ctl_figures.main(["x", str(SLOW), str(FAST), str(clean_drc(tmp_path)), str(ROUTE_LOG)]) == 0
    assert "hold_slack_ns = 0.1872" in capsys.readouterr().out
