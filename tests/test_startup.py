"""Tests of benches/startup.py's command line (its measurements run only under signoff)."""
import startup


def test_unknown_argument_refused(capsys):
    assert startup.main(["--tails"]) == 2
    assert "usage" in capsys.readouterr().err


def test_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert startup.main(["--op"]) == 1
    assert "tails: SpiceError" in capsys.readouterr().err
    assert startup.main([]) == 1
    assert "startup: SpiceError" in capsys.readouterr().err
