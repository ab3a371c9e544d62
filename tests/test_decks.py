"""The decks that benches testpath and power build: what each run sets and writes."""
import pytest

import power
import spicerun
import testpath


def captured(module, monkeypatch):
    seen = {}

    def run(name, text, outputs):
        seen["text"], seen["outputs"] = text, outputs
        raise spicerun.SpiceError("deck only")

    monkeypatch.setattr(module.filter_bench, "deck", lambda title, params, analysis:
                        params + "\n.control\n" + analysis + "\n.endc")
    monkeypatch.setattr(module.spicerun, "run", run)
    assert module.main() == 1
    return seen


def test_testpath_runs_in_order(monkeypatch):
    seen = captured(testpath, monkeypatch)
    lines = seen["text"].splitlines()
    writes = [ln for ln in lines if ln.startswith("wrdata")]
    assert writes == ["wrdata tp_sel0.txt tp vi m1 vo", "wrdata tp_sel1.txt tp vi m1 vo",
                      "wrdata tp_c7.txt m1 vo"]
    assert seen["outputs"] == ["tp_sel0.txt", "tp_sel1.txt", "tp_c7.txt"]
    assert ".param code1=8 code2=8 tsel=0 ten=1" in lines
    # tsel goes to 1 between the first two sweeps, the codes to 7 before the last
    at = {ln: i for i, ln in enumerate(lines)}
    assert at[writes[0]] < at["alterparam tsel = 1"] < at[writes[1]]
    assert at[writes[1]] < at["alterparam code1 = 7"] < at[writes[2]]
    assert at[writes[1]] < at["alterparam code2 = 7"] < at[writes[2]]
    assert "let tp = v(tpp) - v(tpn)" in lines and "let m1 = v(xdut.m1p) - v(xdut.m1n)" in lines


def test_power_runs_step_00_then_11(monkeypatch):
    seen = captured(power, monkeypatch)
    lines = seen["text"].splitlines()
    at = {ln: i for i, ln in enumerate(lines)}
    assert seen["outputs"] == ["power.txt", "power18.txt"]
    assert "ten=0" in lines[0]
    assert (at["wrdata power.txt idd vdd"] < at["alterparam gstep = 3"] < at["reset"]
            < at["wrdata power18.txt idd vdd"])
    assert sum(ln.startswith("tran 20n 40u") for ln in lines) == 2
